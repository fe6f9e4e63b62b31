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
* ---- ESTIMATED WIRE LOADS
* estimated wire load: COL's wiring, 20 fF (the DAC copies this value for DACN exactly)
cw_col COL VSS 20f
* estimated wire load: the half unit's COL-side bottom plate to substrate, 3 fF (the same
* value as a bit's plate; the DAC copies it)
cw_hbot COL VSS 3f
* estimated wire load: the driven bottom plate of the half unit, 3 fF, and its strap
cw_ofsb OFSB VSS 3.5f
* estimated wire load: bitlines, metal 2 along 18 unit pitches (about 10 um each), 25 fF
cw_bl BL VSS 25f
cw_blb BLB VSS 25f
* estimated wire load: each row's gate lines across its bit (about 10 um) and to the
* column's edge, 3 fF each
cw_wl15 WL15 VSS 3f
cw_wl14 WL14 VSS 3f
cw_wl13 WL13 VSS 3f
cw_wl12 WL12 VSS 3f
cw_wl11 WL11 VSS 3f
cw_wl10 WL10 VSS 3f
cw_wl9 WL9 VSS 3f
cw_wl8 WL8 VSS 3f
cw_wl7 WL7 VSS 3f
cw_wl6 WL6 VSS 3f
cw_wl5 WL5 VSS 3f
cw_wl4 WL4 VSS 3f
cw_wl3 WL3 VSS 3f
cw_wl2 WL2 VSS 3f
cw_wl1 WL1 VSS 3f
cw_wl0 WL0 VSS 3f
cw_x15 X15 VSS 3f
cw_x14 X14 VSS 3f
cw_x13 X13 VSS 3f
cw_x12 X12 VSS 3f
cw_x11 X11 VSS 3f
cw_x10 X10 VSS 3f
cw_x9 X9 VSS 3f
cw_x8 X8 VSS 3f
cw_x7 X7 VSS 3f
cw_x6 X6 VSS 3f
cw_x5 X5 VSS 3f
cw_x4 X4 VSS 3f
cw_x3 X3 VSS 3f
cw_x2 X2 VSS 3f
cw_x1 X1 VSS 3f
cw_x0 X0 VSS 3f
cw_xb15 XB15 VSS 3f
cw_xb14 XB14 VSS 3f
cw_xb13 XB13 VSS 3f
cw_xb12 XB12 VSS 3f
cw_xb11 XB11 VSS 3f
cw_xb10 XB10 VSS 3f
cw_xb9 XB9 VSS 3f
cw_xb8 XB8 VSS 3f
cw_xb7 XB7 VSS 3f
cw_xb6 XB6 VSS 3f
cw_xb5 XB5 VSS 3f
cw_xb4 XB4 VSS 3f
cw_xb3 XB3 VSS 3f
cw_xb2 XB2 VSS 3f
cw_xb1 XB1 VSS 3f
cw_xb0 XB0 VSS 3f
* estimated wire load: RST and OFSN along the offset pair to the column reset
cw_rst RST VSS 5f
cw_ofsn OFSN VSS 3f
cw_ofs OFS VSS 3f
.ends hw_column
