* hw_column: the compute-in-memory column of humwell, 16 body-biased bits.
* SPICE subcircuit written by hand; its regular lists (the 16 bit instances and the 48
* gate-line loads) were typed out once by a one-off loop and checked by eye.
* The plan, sections Blocks and The count: 16 hw_bit on one pair of bitlines (BL, BLB)
* and one column node COL (the bits' MIM top plates); a +1/2 count offset; the column
* reset. After reset V_COL = VCR + VDDA*Cu*(n + 1/2)/C_COL, n = sum(x_i * w_i).
* Each bit is its own instance, written out (no m=: each has its own mismatch draw).
*
* Ports: BL BLB bitlines (from hw_wdrv), WL15..WL0 word lines, X15..X0 row switches,
* XB15..XB0 plate resets, RST column reset, OFSN offset drive (active low), VCR the
* column's reset level, COL the column node, VDDA array supply, VSS ground and substrate.
* Every gate line swings 0..VDD from a kit cell.
.subckt hw_column BL BLB WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ X15 X14 X13 X12 X11 X10 X9 X8 X7 X6 X5 X4 X3 X2 X1 X0
+ XB15 XB14 XB13 XB12 XB11 XB10 XB9 XB8 XB7 XB6 XB5 XB4 XB3 XB2 XB1 XB0
+ RST OFSN VCR COL VDDA VSS
* ---- the 16 bits, row 15 first
xbit15 BL BLB WL15 X15 XB15 COL VDDA VSS hw_bit
xbit14 BL BLB WL14 X14 XB14 COL VDDA VSS hw_bit
xbit13 BL BLB WL13 X13 XB13 COL VDDA VSS hw_bit
xbit12 BL BLB WL12 X12 XB12 COL VDDA VSS hw_bit
xbit11 BL BLB WL11 X11 XB11 COL VDDA VSS hw_bit
xbit10 BL BLB WL10 X10 XB10 COL VDDA VSS hw_bit
xbit9 BL BLB WL9 X9 XB9 COL VDDA VSS hw_bit
xbit8 BL BLB WL8 X8 XB8 COL VDDA VSS hw_bit
xbit7 BL BLB WL7 X7 XB7 COL VDDA VSS hw_bit
xbit6 BL BLB WL6 X6 XB6 COL VDDA VSS hw_bit
xbit5 BL BLB WL5 X5 XB5 COL VDDA VSS hw_bit
xbit4 BL BLB WL4 X4 XB4 COL VDDA VSS hw_bit
xbit3 BL BLB WL3 X3 XB3 COL VDDA VSS hw_bit
xbit2 BL BLB WL2 X2 XB2 COL VDDA VSS hw_bit
xbit1 BL BLB WL1 X1 XB1 COL VDDA VSS hw_bit
xbit0 BL BLB WL0 X0 XB0 COL VDDA VSS hw_bit
* ---- +1/2 count offset: two units in series, their midpoint MID on their two top plates
* (c0 of both: no bottom-plate parasitic on MID, so the pair is a true half unit); one
* bottom on COL, the other (OFSB) driven to VDDA while OFSN is low, to VSS while it is high
xch1 MID COL sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xch2 MID OFSB sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
* midpoint reset: the same device as the column reset (long L: low leakage and injection)
xnmid MID RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* offset driver, a VDDA inverter on OFSN (0..VDD). Its PMOS well is the OFSN line itself:
* while OFSN is low the conducting pull-up is forward-biased (the product's own technique;
* at ss, 0 C, 0.45 V a 1 um finger carries 35 nA instead of 2.1 nA), while OFSN is high
* the well is at VDD and the pull-up is off harder. Four 1 um fingers charge the half
* unit (about 90 fF) in well under a microsecond at ss; forward junction current flows
* from VDDA into OFSN only while it is low.
xofp OFSB OFSN VDDA OFSN sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* pull-down: gate at 1.62-1.98 V, a minimum device settles in nanoseconds
xofn OFSB OFSN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- column reset: COL to VCR while RST is high; long L for low leakage and injection
* (the DAC copies this device for DACN)
xncr COL RST VCR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends hw_column
