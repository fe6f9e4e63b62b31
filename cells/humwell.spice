* humwell: the analog top of the compute-in-memory column (hand-written).
* The plan, section Block diagram: one column of 16 body-biased bits (hw_column) whose
* column node COL carries the dot product, a reference DAC (hw_dac) on DACN, a
* PMOS-input StrongARM comparator (hw_comp) deciding COL > DACN, and the bitline
* write driver (hw_wdrv). The SAR logic (hw_sar, SystemVerilog) drives every gate
* line from outside through kit standard cells; VCR is the column's reset level, a
* port that the application ties to VSS (benches tie it to VSS except thresh).
* Ports: buses high index first, as the plan's [15:0].
.subckt humwell WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ X15 X14 X13 X12 X11 X10 X9 X8 X7 X6 X5 X4 X3 X2 X1 X0
+ XB15 XB14 XB13 XB12 XB11 XB10 XB9 XB8 XB7 XB6 XB5 XB4 XB3 XB2 XB1 XB0
+ RST OFS OFSN GN4 GN3 GN2 GN1 GN0 CLKC QEN WEN DOUT VCR DEC VDDA VDD VSS
* the column: BL/BLB from the write driver, COL to the comparator's INP
xcol BL BLB WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ X15 X14 X13 X12 X11 X10 X9 X8 X7 X6 X5 X4 X3 X2 X1 X0
+ XB15 XB14 XB13 XB12 XB11 XB10 XB9 XB8 XB7 XB6 XB5 XB4 XB3 XB2 XB1 XB0
+ RST OFS OFSN VCR COL VDDA VSS hw_column
* the reference: DACN to the comparator's INN; its wire load copies COL's
xdac GN4 GN3 GN2 GN1 GN0 RST DACN VDDA VDD VSS hw_dac
* the decision: DEC = 1 when COL > DACN (the count keeps the trial's bit)
xcomp COL DACN CLKC QEN DEC VDD VSS hw_comp
* the bitline driver: BL = DOUT, BLB = not DOUT while WEN; both at VDDA otherwise
xwdrv WEN DOUT BL BLB VDDA VDD VSS hw_wdrv
.ends humwell
