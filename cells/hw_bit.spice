* hw_bit: one body-biased SRAM bit of humwell with its compute port (hand-written).
* Two hw_half cross-coupled (the technique of "New SRAM Design Using Body Bias Technique
* for Ultra Low Power Applications" (Moradi et al.), section II): half A holds q, its
* pull-up's well is b1; half B holds qb, its pull-up's well is b2. b2 = not qb is the
* buffered copy of q, the stored weight w.
* Compute port (the plan, section Blocks): the row switch (gate X, at VDD) connects b2 to
* the bottom plate of one MIM unit Cu; the plate reset (gate XB) holds the plate at VSS
* otherwise. The top plate (c0) is the column node COL. Computing never touches q or qb.
*
* Ports: BL BLB bitlines, WL word line, X XB row switch and plate reset (0..VDD), COL the
* column node, VDDA array supply, VSS ground and substrate.
.subckt hw_bit BL BLB WL X XB COL VDDA VSS
xa BL WL qb q b1 VDDA VSS hw_half
xb BLB WL q qb b2 VDDA VSS hw_half
* row switch: gate at 1.62-1.98 V, a few kilohm; 170 fF settles in nanoseconds, so the
* bias inverter's PMOS sets the plate's rise
xrow b2 X plate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* plate reset: the same minimum switch
xrst plate XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the unit: the kit's area capacitor is 2.00 fF/um2 on (w + 0.15 um)(l + 0.15 um), so
* w = l = 9.07 um gives 9.22 um square = 85.0 um2 = 170 fF nominal (148 fF at the
* low-cap corner, 193 fF at the high); c0 (top plate) on COL, c1 (bottom) on the plate
xcu COL plate sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
.ends hw_bit
