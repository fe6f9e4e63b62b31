* hw_comp: PMOS-input StrongARM comparator of humwell (hand-written).
* The plan, section Blocks: INP = COL and INN = DACN, both between 0 and about 0.42 V.
* CLKC high = reset: the tail is off and every internal node is held at VSS, so no
* current flows between decisions. The falling edge of CLKC fires a decision: the
* current-limited tail turns on, the pair integrates its differential current on the
* integrating nodes DP (INP side) and DN (INN side) until the cross-coupled PMOS conduct,
* then the latch regenerates. DEC = 1 when INP > INN: INP higher means less current in
* the INP device, so DN rises first and OH (the drain of the PMOS whose source is DN)
* goes high. An SR latch of NOR gates holds DEC through the next reset.
* QEN high switches a MIM cap onto each integrating node (quiet mode: more charge for
* the same trip level, so less integrated noise and a slower, still short, integration).
.subckt hw_comp INP INN CLKC QEN DEC VDD VSS ltail=4 wp=112 lp=0.5 nfp=8 w3=16 l3=0.15 w5=2 l5=0.5 wq=7
* ---- tail: current-limited by its long L; gate on CLKC, off while CLKC is high
xmt TAIL CLKC VT VDD sky130_fd_pr__pfet_01v8 w=0.42 l={ltail} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- tail cut: once either latch output rises the decision is made; DONE turns the tail
* off, so the integrating and tail nodes stop where they are instead of charging to VDD
xmc VT DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RDY: precharged high in reset (CLKB low), pulled low by whichever latch output rises
* past about 1 V; a weak keeper holds it through the common-mode rise of OH and OL
xcbp CLKB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbn CLKB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp RDY CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrk RDY DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrh RDY OH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrl RDY OL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp DONE RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn DONE RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- input pair: 48 um2 each (kit 5.86 mV um gives 0.85 mV a device, 1.20 mV the pair);
* W/L = 16 puts about 1 uA a side in moderate inversion (gain before the latch >= 5).
* Body at VDD: the body effect lifts the tail node, so the pair stays saturated while the
* integrating nodes rise to the latch's trip level even at an input common mode of 0 V.
xm1 DP INP TAIL VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} nf={nfp} ad={wp/nfp*0.29*nfp/2} as={wp/nfp*0.29*(nfp/2+1)} pd={(wp/nfp+0.29)*nfp} ps={(wp/nfp+0.29)*(nfp+2)}
xm2 DN INN TAIL VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} nf={nfp} ad={wp/nfp*0.29*nfp/2} as={wp/nfp*0.29*(nfp/2+1)} pd={(wp/nfp+0.29)*nfp} ps={(wp/nfp+0.29)*(nfp+2)}
* ---- cross-coupled PMOS, sources on the integrating nodes: they conduct once DP/DN pass
* their threshold, which ends the integration. 4 um2 each keeps their mismatch
* (4.1 mV for the two) below 0.5 mV once divided by the pair's gain.
xm3 OL OH DP VDD sky130_fd_pr__pfet_01v8 w={w3} l={l3} ad={w3*0.29} as={w3*0.29} pd={2*w3+0.58} ps={2*w3+0.58}
xm4 OH OL DN VDD sky130_fd_pr__pfet_01v8 w={w3} l={l3} ad={w3*0.29} as={w3*0.29} pd={2*w3+0.58} ps={2*w3+0.58}
* ---- cross-coupled NMOS: regeneration to the rails
xm5 OL OH VSS VSS sky130_fd_pr__nfet_01v8 w={w5} l={l5} ad={w5*0.29} as={w5*0.29} pd={2*w5+0.58} ps={2*w5+0.58}
xm6 OH OL VSS VSS sky130_fd_pr__nfet_01v8 w={w5} l={l5} ad={w5*0.29} as={w5*0.29} pd={2*w5+0.58} ps={2*w5+0.58}
* ---- resets to VSS while CLKC is high: minimum devices (gate at 1.8 V)
xr1 DP CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2 DN CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3 OL CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4 OH CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- quiet mode: QEN switches a MIM cap onto each integrating node
xq1 DP QEN CQP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2 DN QEN CQN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcq1 CQP VSS sky130_fd_pr__cap_mim_m3_1 w={wq} l={wq}
xcq2 CQN VSS sky130_fd_pr__cap_mim_m3_1 w={wq} l={wq}
* ---- SR latch: OH and OL drive only NMOS gates, so a latch output left at about 1 V by
* the tail cut draws no static current. OH high pulls QB low (DEC = 1), OL high pulls Q
* low; both low in reset, so the weak cross-coupled inverters hold DEC.
xsh QB OH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl Q OL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak PMOS (long L) so that a set or reset NMOS with its gate at 0.9 V overpowers them
xk1p Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1n Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2p QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2n QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- output: DEC = not QB; a dummy inverter on Q balances the two latch nodes
xo1p DEC QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo1n DEC QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo2p QD Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo2n QD Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends hw_comp
