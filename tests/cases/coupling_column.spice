* hw_column, a cut-down extraction for the coupling script's tests
.subckt hw_column X1 X0 XB0 WL0 COL VDDA VSS
X0 COL xbit0_plate sky130_fd_pr__cap_mim_m3_1 l=9.07 w=9.07
C0 COL X0 2e-17
C1 X1 COL 3.5e-17
C2 COL VSS 20f
C3 xbit0_plate COL 250a
C4 COL XB0 1e-18
C5 VDDA VSS 1e-15
C6 X0 VSS 3e-15
.ends hw_column
