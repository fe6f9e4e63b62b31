* hw_comp: PMOS-input StrongARM comparator of humwell (hand-written).
* The plan, section Blocks: INP = COL and INN = DACN, both between 0 and about 0.42 V.
* CLKC high = reset: the tail is off and every internal node is held at VSS, so no current
* flows between decisions. The falling edge of CLKC fires a decision: the current-limited
* tail turns on, the pair integrates its differential current on the integrating nodes DP
* (INP side) and DN (INN side) until the cross-coupled PMOS conduct, then the latch
* regenerates. INP higher means less current in the INP device, so DN rises first and OH
* (the drain of the cross-coupled PMOS whose source is DN) goes high: DEC = 1 when INP > INN.
* Once a latch output is past about 1 V the tail is cut (DONE), so DP, DN and the tail node
* stop near 1.1 V instead of charging to VDD (about half the energy a decision). OH and OL
* drive only NMOS gates (the SR latch and RDY), so a latch output left floating at about
* 1 V draws no static current. The SR latch holds DEC from one decision to the next.
* QEN high switches a MIM unit onto each integrating node (quiet mode: more charge to the
* same trip level, a longer integration, less integrated noise).
*
* Ports: INP, INN inputs; CLKC comparator clock (0..VDD, high = reset); QEN quiet mode
* (0..VDD); DEC decision (0..VDD); VDD readout supply 1.62-1.98 V; VSS ground and substrate.
* Sizes from the kit's models (operating points, transients and a 100-sample mismatch run).
.subckt hw_comp INP INN CLKC QEN DEC VDD VSS
* ---- tail: gate on CLKC, off while CLKC is high. l = 4 um limits the current to 1.4-4 uA
* over the corners (a tail in triode at ss with the inputs at 0.42 V: VDD - TAIL = 0.3 V)
xmt TAIL CLKC VT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail cut, in series at the VDD end: off once DONE rises
xmc VT DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- input pair: 56 um2 each. The kit's 5.86 mV um gives 0.78 mV a device, 1.11 mV the
* pair; with the latch's 0.3 mV referred, 1.15 mV (100 mismatch samples at tt: 1.13 mV).
* l = 0.5 um: a long-channel PMOS of this kit has |Vth| near 1 V, 0.5 um keeps the tail
* node low enough for the tail at 0.42 V in and VDD = 1.62 V, and high enough (0.9-1.0 V at
* 0 V in) for DP and DN to reach the latch's trip level with the pair saturated.
* w/l = 224 puts 0.7-2 uA a side in weak to moderate inversion, gm/Id 18-30: a gain of
* 7.6-18 before the latch over the corners (cnoise's gain). Body at VDD (one well with the
* tail): a well on the tail node would put the gate-to-well capacitance between the inputs
* and the tail's 0.35 V swing. Eight fingers halve the drain junctions.
xm1 DP INP TAIL VDD sky130_fd_pr__pfet_01v8 w=112 l=0.5 nf=8 ad=16.24 as=20.3 pd=114.32 ps=142.9
xm2 DN INN TAIL VDD sky130_fd_pr__pfet_01v8 w=112 l=0.5 nf=8 ad=16.24 as=20.3 pd=114.32 ps=142.9
* ---- cross-coupled PMOS, sources on the integrating nodes. l = 0.15 um: the lowest
* threshold, so DP and DN trip them at 0.6-0.7 V with the pair still saturated. 2.4 um2:
* a 10 mV step of one device's threshold moves the input threshold 0.56 mV, so their pair
* (3.8 mV a device) adds 0.30 mV referred. Body at VDD: with the body on DP/DN the
* gate-to-body capacitance couples each integrating node onto the wrong latch output,
* which decided against the input in a first cut.
xm3 OL OH DP VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 OH OL DN VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ---- cross-coupled NMOS: regeneration to VSS. 1 um2 each: a 10 mV step moves the input
* threshold 0.01-0.1 mV, so they add under 0.05 mV referred
xm5 OL OH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 OH OL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- resets to VSS while CLKC is high: minimum devices (gate at 1.62-1.98 V)
xr1 DP CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2 DN CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3 OL CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4 OH CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- quiet mode: QEN switches a MIM unit of 102 fF (w = l = 7 um, 7.15 um square) onto each
* integrating node, about twice their own capacitance: the window grows 2.8-3.2x and the
* noise falls 1.6-1.7x (cnoise). The switch: a minimum NMOS, a few kilohm: 0.3 ns with it.
xq1 DP QEN CQP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2 DN QEN CQN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcq1 CQP VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcq2 CQN VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* estimated wire load: each quiet cap's top plate and strap to its switch, 2 fF
cw_cqp CQP VSS 2f
cw_cqn CQN VSS 2f
* ---- DONE: RDY is precharged high in reset (CLKB low) and pulled low by whichever latch
* output passes about 1 V (l = 0.5 um NMOS, against the weak keeper, l = 2 um, through
* the outputs' common-mode rise to about 0.5 V); DONE = not RDY cuts the tail
xcbp CLKB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbn CLKB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp RDY CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrk RDY DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrh RDY OH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrl RDY OL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp DONE RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn DONE RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- SR latch: OH high pulls QB low (DEC = 1), OL high pulls Q low; both low in reset,
* so the cross-coupled inverters hold. Set and reset NMOS: 1 um, on at a gate of 0.9 V.
xsh QB OH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl Q OL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holding inverters: weak PMOS (l = 1 um) that a set or reset NMOS overpowers
xk1p Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1n Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2p QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2n QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- output: DEC = not QB drives the logic's kit cell; a dummy inverter on Q keeps the
* two latch nodes equally loaded
xo1p DEC QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo1n DEC QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo2p QD Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo2n QD Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire load: the integrating nodes and latch outputs, local metal, 2 fF each
cw_dp DP VSS 2f
cw_dn DN VSS 2f
cw_oh OH VSS 1f
cw_ol OL VSS 1f
* estimated wire load: the tail node, 2 fF
cw_tail TAIL VSS 2f
.ends hw_comp
