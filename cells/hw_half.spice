* hw_half: half of the humwell bit, pull-up in its own n-well driven by a bias inverter
* Technique of "New SRAM Design Using Body Bias Technique for Ultra Low Power Applications"
* (Moradi, Wisland, Mahmoodi, Berg, Cao), section II. OBIAS is the well of some bias fingers:
* the other half's BIAS in half B, VDDA in half A.
.subckt hw_half BLX WL IN OUT BIAS OBIAS VDDA VSS
* ---- CORE
* pull-up in well BIAS: between the pull-down's strength at normal and at forward bias at
* every corner, the window the body bias opens (best worst-corner gain over a plain 6T, 19 mV)
xpu OUT IN VDDA BIAS sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down: l 0.5 is the strongest a micrometre at slow NMOS, with less DIBL
xpd OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* access: gate at VDD, a minimum device overpowers the nanoampere cell at once
xac BLX WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- BIAS INVERTER
* BIAS drives a pull-up well and, in half B, the compute plate (about 190 fF with its strap)
* PMOS fingers in well OBIAS: in half B that is b1, at 0 V exactly while they conduct, so
* forward-biased (18 nA a finger at ss 0 C 0.45 V against 0.3 nA in a VDDA well); half A ties
* OBIAS to VDDA, because its gate q would couple onto b2 when the plate takes b2's charge
* (storage nodes moved 16% of VDDA). Four fingers settle the plate in 0.52 us at ss; a low-Vt
* PMOS leaked 65 nA a micrometre when off at snfp and held weight-0 plates off VSS
xbp BIAS OUT VDDA OBIAS sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* PMOS fingers in a VDDA well: raise a pull-up well within a write at every corner
xbv BIAS OUT VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
* low-Vt NMOS, l 0.5: 23-30 nA a micrometre at the slow-NMOS corners cold, 18x the standard
* device; 8 um pulls a kicked weight-0 plate back to VSS within 0.3 us at snfp
xbn BIAS OUT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends hw_half
