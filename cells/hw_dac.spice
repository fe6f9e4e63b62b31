* hw_dac: 5-bit binary reference capacitor DAC of humwell
.subckt hw_dac GN4 GN3 GN2 GN1 GN0 RST DACN VDDA VDD VSS

* UNITS
* kit MIM, 2.00 fF/um2 on (w + 0.15)(l + 0.15): 9.22 um square, 170 fF
xc8a DACN B8 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc8b DACN B8 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc8c DACN B8 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc8d DACN B8 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc8e DACN B8 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc8f DACN B8 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc8g DACN B8 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc8h DACN B8 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc4a DACN B4 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc4b DACN B4 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc4c DACN B4 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc4d DACN B4 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc2a DACN B2 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc2b DACN B2 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc1a DACN B1 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc0a DACN B0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07

* bottom plates and straps, 3 fF a unit
cw_b8 B8 VSS 24f
cw_b4 B4 VSS 12f
cw_b2 B2 VSS 6f
cw_b1 B1 VSS 3f
cw_b0 B0 VSS 3f

* GROUP DRIVERS
* A plate goes to VDDA through an NMOS whose gate is the inverted GN at VDD, and to VSS
* through an NMOS on GN itself. Both switches are plain resistors at the end of an edge, so
* the driven level is exactly VDDA or VSS and no junction is forward-biased.

* local complements, minimum VDD inverters: each drives one pass gate, a few fF
xi8p G8 GN4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi8n G8 GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4p G4 GN3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4n G4 GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p G2 GN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n G2 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p G1 GN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1n G1 GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0p G0 GN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0n G0 GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass switches from VDDA, scaled with the group. Gated at 1.62 V a 1 um switch is a few
* kohm at its end, so every path of the search settles DACN within 2 uV in half a 1 MHz
* cycle at ss, snfp and slow PMOS cold (0.45 V); the gate lines see only these gates.
xp8 VDDA G8 B8 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 VDDA G4 B4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 VDDA G2 B2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 VDDA G1 B1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0 VDDA G0 B0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs to VSS, the same sizes
xn8 B8 GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 B4 GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 B2 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1 B1 GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn0 B0 GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HALF-UNIT DUMMY
* the column's offset pair, its driven bottom held at VSS
xch1 MID DACN sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xch2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
cw_hbot DACN VSS 3f
xnmid MID RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DACN RESET
* a copy of the column reset
xnrst DACN RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DACN's wiring copies the drawn column's: COL's extracted wiring is 36.3 fF, of which 2.5 fF
* couples to the bit plates and moves with them; 33.7 fF with the half unit's bottom plate above
cw_dacn DACN VSS 30.7f
.ends hw_dac
