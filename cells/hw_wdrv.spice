* hw_wdrv: the bitline write driver of humwell (hand-written).
* The plan, section Blocks: BL = DIN and BLB = not DIN at VDDA levels while WE is high;
* both held at VDDA while WE is low. WE and DIN are gate lines (0..VDD, 1.62-1.98 V) from
* kit cells; every device runs from VDDA.
*
* Drive: only an NMOS whose gate is at VDD is strong here (tens of microamperes at
* 0.45 V); a PMOS with its gate at 0 V sees only VDDA and carries nanoamperes at 0 C. A
* write needs the low bitline pulled down hard (it fights the bit's forward-biased
* pull-up through the access switch) and the high one held at VDDA, and only DIN, not
* its complement, comes at VDD. So:
* - BLB is a VDDA NAND of WE and DIN: a series NMOS pull-down, both gates at VDD;
* - BL is pulled up by an NMOS pass switch from VDDA (gate DIN) and pulled down by a long,
*   weak NMOS (gate WE). While WE and DIN are both high the two fight: about 2 uA
*   flows for the write's duration and BL sits about 1 mV under VDDA (1.9-2.6 uA,
*   0.8-0.9 mV in the write bench's circuit at ss, tt, ff, snfp, fnsp). While WE is high
*   and DIN low BL goes to VSS with no static current.
* - The PMOS that hold or restore a bitline at VDDA have their n-well on their own gate
*   line (as the DAC's drivers): forward-biased while the line is low and the PMOS
*   conducts (35 nA a 1 um finger at ss, 0 C, 0.45 V, instead of 2.1 nA), at VDD while it
*   is high and the PMOS is off. The forward junction current flows from VDDA into that
*   gate line's kit cell, only while the line is low.
*
* Ports: WE write enable, DIN data (both 0..VDD), BL BLB bitlines, VDDA array supply,
* VSS ground and substrate.
.subckt hw_wdrv WE DIN BL BLB VDDA VDD VSS
* ---- BLB = not (WE and DIN)
* series pull-down, gates at VDD: 1 um each pulls 25 fF of bitline and the cell's
* forward-biased pull-up (tens of nA) down in nanoseconds
xn1 BLB WE n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 n1 DIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold at VDDA while WE is low (well on WE)
xp1 BLB WE VDDA WE sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* hold BLB at VDDA while DIN is low and restore it (well on DIN): when a 0 is written
* the low storage node takes its charge from BLB through the access switch, and BLB
* dips to about half of VDDA; eight 1 um fingers (about 280 nA at ss, 0 C) bring it
* back in about 0.1 us
xp2 BLB DIN VDDA DIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
* ---- BL = DIN while WE, VDDA otherwise
* pass switch from VDDA, gate DIN at VDD: strong pull-up (about 0.5 kohm at BL = VDDA)
xn4 VDDA DIN BL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-down while WE: l = 16 um limits the fight with xn4 to about 2 uA, still many
* times the bit's forward-biased pull-up (tens to hundreds of nA) that it overpowers
xn5 BL WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold at VDDA while WE is low (well on WE)
xp3 BL WE VDDA WE sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends hw_wdrv
