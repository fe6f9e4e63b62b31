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
* at VDDA): a 1 um wide pull-up carries 25-50x less at l = 0.25 than at 0.15 um, and
* forward body bias raises it 13-33x; at the slow-NMOS corners (ss, snfp) the NMOS
* carries 3x more at l = 0.5 than at 0.15 um. The pull-up and pull-down are set so that
* the pull-down lies between the pull-up at normal and at forward bias at every corner
* (tt ss ff snfp fnsp), the window that the body bias opens. In a sweep of the snm
* bench's circuit (pull-up w 0.42, 1 and l 0.15-0.25 um, pull-down w 0.42-2 and
* l 0.5, 1 um, no mismatch) these sizes gave the largest worst-corner gain over a plain
* 6T of the same sizes (19 mV) with a worst-corner hold SNM of 162 mV; a 0.42 um pull-up
* gave 184 mV but a gain of only 6 mV.
* Junction areas: 0.29 um diffusion beyond the gate, a contact's length.
*
* Ports: BLX bitline, WL word line (0..VDD), IN the other half's OUT, OUT this half's
* storage node, BIAS the pull-up's well, VDDA array supply, VSS ground and substrate.
.subckt hw_half BLX WL IN OUT BIAS VDDA VSS
* pull-up, in its own n-well BIAS: l = 0.25 um puts it inside the window above; w = 1 um
* keeps mismatch small while its two junctions forward-biased at VDDA (source and drain,
* 0.29 um2 each) draw about 2 nA at 0.5 V, 25 C (the array of 16 bits: 18 nW at tt)
xpu OUT IN VDDA BIAS sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down, substrate: l = 0.5 um, the strongest per micrometre at slow NMOS, with less
* DIBL; w = 2 um, the sweep's best
xpd OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* access: gate at 1.62-1.98 V, so a minimum device (about 90 uA at 0.45 V) overpowers the
* nanoampere cell at once; its leakage with WL low is a few pA at most
xac BLX WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bias inverter (input OUT, output BIAS), its PMOS in a VDDA well. BIAS is an n-well with
* the two drains on it (some tens of fF); in one half of the bit it also drives the
* compute plate (about 170 fF) through the row switch. Both devices are wide: they set
* the write time (a well must reach its rail within the plan's 1 us at ss, snfp and
* fnsp cold) and the plate's settling while computing.
* PMOS: twelve 1 um fingers at l = 0.15 um, the most current a micrometre (a 1 um finger
* carries about 2x a single 4 um device); 2.1 nA a finger at ss, 0 C, 0.45 V, so the
* rising well sets the write at ss and at fnsp cold (0.6 and 0.8 us with twelve)
xbp BIAS OUT VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
* NMOS: four 4 um fingers at l = 0.5 um (the most current a micrometre at slow NMOS, 0 C:
* 1.8-2.7 nA); pulls a well down within the write budget and pulls a plate of weight 0
* back to 0 after COL's rise has kicked it (a trial run at snfp, 8 of 16 rows active
* with weight 1: COL within 0.2 mV 1.7 us after X with 16 um, 3.5 us with 8 um; 24 um at
* l = 0.15 was slower)
xbn BIAS OUT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends hw_half
