* hw_bit: one body-biased bit of humwell with its compute port
* Half A holds q with well b1, half B holds qb with well b2; b2 is the buffered weight and
* drives the plate, so only half B's bias fingers sit in the other well (b1).
.subckt hw_bit BL BLB WL X XB COL VDDA VSS
* ---- CELL
xa BL WL qb q b1 VDDA VDDA VSS hw_half
xb BLB WL q qb b2 b1 VDDA VSS hw_half
* ---- COMPUTE PORT
* row switch: a few kohm at VDD, so the bias inverter sets the plate's settling
xrow b2 X plate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* plate reset
xrst plate XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit: 2.00 fF/um2 on (w + 0.15)(l + 0.15), 170 fF nominal (148 to 193 fF); c0 is the top plate
xcu COL plate sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
.ends hw_bit
