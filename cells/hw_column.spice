* hw_column: compute-in-memory column of humwell, 16 body-biased bits
* Regular lists typed out by a one-off loop; no m= (each bit keeps its own mismatch draw).
.subckt hw_column BL BLB WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ X15 X14 X13 X12 X11 X10 X9 X8 X7 X6 X5 X4 X3 X2 X1 X0
+ XB15 XB14 XB13 XB12 XB11 XB10 XB9 XB8 XB7 XB6 XB5 XB4 XB3 XB2 XB1 XB0
+ RST OFS OFSN VCR COL VDDA VSS
* ---- BITS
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
* ---- +1/2 COUNT OFFSET
* two units in series, midpoint on both top plates so that MID carries no bottom-plate parasitic
xch1 MID COL sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xch2 MID OFSB sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
* midpoint reset, a copy of the column reset
xnmid MID RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* offset drive: an NMOS gated at VDD passes VDDA exactly, and no junction is forward-biased
* a few kohm at 1.62 V, so the 90 fF half unit settles in nanoseconds
xofp VDDA OFS OFSB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofn OFSB OFSN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- COLUMN RESET
* long L for low leakage and injection; the DAC copies it for DACN
xncr COL RST VCR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends hw_column
