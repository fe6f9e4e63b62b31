* hw_half: half of the body-biased bit of humwell (hand-written).
* The technique is that of "New SRAM Design Using Body Bias Technique for Ultra Low Power
* Applications" (Moradi, Wisland, Mahmoodi, Berg, Cao), section II: each pull-up PMOS sits
* in its own n-well, driven by a bias inverter from the pull-up's own output. OUT high puts
* BIAS at 0 V, so the conducting pull-up is forward-biased and holds OUT harder; OUT low
* puts BIAS at VDDA, the normal bias of a pull-up that is off. The NMOS stay in the
* substrate (body VSS). Two halves cross-coupled make the bit (hw_bit); BIAS of the half
* whose OUT is qb is the bit's buffered copy of q, the stored weight.
*
* Sizes: the kit's models, operating point at 0.45 V (currents a micrometre of width, gate
* at VDDA): the pull-up's current falls about 30x from l = 0.15 to l = 0.25 um and forward
* body bias raises it 15-35x; the NMOS carries more at l = 0.5 than at 0.15 um. The
* pull-up and pull-down are set so that the pull-down lies between the pull-up at normal
* and at forward bias at every corner (tt ss ff snfp fnsp), the window that the body bias
* opens; this gave the largest hold SNM in a size sweep of the snm bench's circuit.
* Junction areas: 0.29 um diffusion beyond the gate, a contact's length.
*
* Ports: BLX bitline, WL word line (0..VDD), IN the other half's OUT, OUT this half's
* storage node, BIAS the pull-up's well, VDDA array supply, VSS ground and substrate.
.subckt hw_half BLX WL IN OUT BIAS VDDA VSS
* pull-up, in its own n-well BIAS: l = 0.25 um puts it inside the window above; w = 1 um
* keeps mismatch small while its two junctions forward-biased at VDDA (source and drain,
* 0.29 um2 each) draw about 2 nA at 0.5 V, 25 C
xpu OUT IN VDDA BIAS sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down, substrate: l = 0.5 um carries 2x to 3x more than l = 0.15 at low voltage
* and cuts DIBL; w = 2 um centres it in the window at snfp and fnsp
xpd OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* access: gate at 1.62-1.98 V, so a minimum device (about 90 uA at 0.45 V) overpowers the
* nanoampere cell at once; its leakage with WL low is under 1 pA
xac BLX WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bias inverter (input OUT, output BIAS), PMOS in a VDDA well. In one half of the bit
* BIAS also drives the compute plate (about 170 fF) through the row switch, so both
* devices are wide.
* PMOS: four 1 um fingers at l = 0.15, the most current a micrometre (a finger of 1 um
* carries 2x a single 4 um device at 0 C); charges the plate when the weight is 1
xbp BIAS OUT VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
* NMOS: two 4 um fingers at l = 0.5 (the most current a micrometre at slow NMOS, 0 C):
* pulls the well down within the write budget at ss and snfp, and holds a plate at 0
xbn BIAS OUT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends hw_half
