* hw_dac: the 5-bit binary reference capacitor DAC of humwell (hand-written).
* The plan, sections Blocks and The count: 16 units Cu in groups 8, 4, 2, 1, 1 with
* their top plates on DACN; a group's bottom plates are driven to VDDA while its
* active-low GN line is low, to VSS while it is high (all high in reset). After reset
* V_DACN = VDDA*Cu*D/C_DACN for a code D in 0..16 with GN = ~{b3|b4, b2|b4, b1|b4,
* b0|b4, b4}: GN4 drives the 8-unit group, GN3 the 4, GN2 the 2, GN1 the 1 and GN0 the
* fifth single unit, which joins the others for D = 16.
* DACN copies the column node where the plan asks C_DACN = C_COL: the same DACN reset
* switch, the same half-unit dummy (its driven bottom held at VSS), the same bottom-plate
* and COL wire estimates.
*
* Unit: sky130_fd_pr__cap_mim_m3_1 w=l=9.07 um. The kit's model is area only,
* 2.00 fF/um2 on (w + 0.15 um)(l + 0.15 um), so 9.22 um square = 85.0 um2 = 170.0 fF
* nominal (148 fF at the low-cap corner, 193 fF at the high). c0 = top plate.
*
* Bottom-plate drivers: VDDA inverters, gate on GN. Their PMOS n-well is tied to the GN
* line itself: while GN is low the conducting pull-up is forward-biased (well at 0 V,
* source at VDDA: the product's own technique), while GN is high the well is at 1.62-1.98 V
* and the pull-up is off harder. At 0.45 V, 0 C and slow process a 1/0.15 um pull-up
* carries 2.1 nA with its well at VDDA and 35 nA with it at 0 V (kit models, operating
* point); with VDDA wells the 8-unit group would need about 800 um of pull-up. Pull-ups are
* 1 um fingers (nf = w): a 1 um finger carries about 3x a wide device's current a micrometre.
* Cost: forward junction current (about 1 nA a finger at 0.5 V, 25 C; 90 nA at ff, 70 C)
* from VDDA into the GN line while that group is driven.
* Sizing: in the SAR order a group rises while the next larger one falls, and DACN's drop
* drags the groups that stay high; the charge each pull-up must deliver within half a
* cycle sets it, not its own load: about 4Cu x 0.55 V for the 4-unit group (rising while
* the 8 falls), 8Cu x 0.19 V for the 8 (dragged when 16 -> 8), 2Cu x 0.5 V and Cu x 0.47 V
* for the 2 and the 1. Sized so that DACN settles within 0.2 mV in half a 1 MHz cycle
* along the SAR paths 16-8-4-6-7, 16-8-12-10-11 and 16-8-4-2-1 at ss 0 C 0.45 V (worst
* 0.02 mV) and at slow PMOS 0 C 0.45 V (kit "sf", the plan's rising-edge case: worst
* 0.06 mV); with 32/32/16/8/8 fingers the slow-PMOS case missed (0.76 mV).
.subckt hw_dac GN4 GN3 GN2 GN1 GN0 RST DACN VDDA VDD VSS
* ---- the 16 units: each a separate instance (no m=, each has its own mismatch draw)
* group of 8 (GN4), bottoms on B8
xc8a DACN B8 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc8b DACN B8 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc8c DACN B8 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc8d DACN B8 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc8e DACN B8 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc8f DACN B8 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc8g DACN B8 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc8h DACN B8 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
* group of 4 (GN3), bottoms on B4
xc4a DACN B4 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc4b DACN B4 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc4c DACN B4 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc4d DACN B4 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
* group of 2 (GN2), bottoms on B2
xc2a DACN B2 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xc2b DACN B2 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
* single unit (GN1), bottom on B1
xc1a DACN B1 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
* fifth single unit (GN0), bottom on B0: joins the others for D = 16
xc0a DACN B0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
* estimated wire load: each bottom plate (met3 over field, about 9.35 um square: kit
* 12.37 aF/um2 + 40.99 aF/um fringe = 2.6 fF) with its strap, 3 fF a unit
cw_b8 B8 VSS 24f
cw_b4 B4 VSS 12f
cw_b2 B2 VSS 6f
cw_b1 B1 VSS 3f
cw_b0 B0 VSS 3f
* ---- bottom-plate drivers (VDDA inverters; PMOS well on GN, see above)
* 8 units: forty 1 um fingers (dragged down by 0.19 V when 16 -> 8)
xp8 B8 GN4 VDDA GN4 sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
* pull-down: gate at 1.62-1.98 V, 0.25 um a unit settles in nanoseconds
xn8 B8 GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 units: forty fingers (rises 0.55 V against the 8-unit group's fall)
xp4 B4 GN3 VDDA GN3 sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xn4 B4 GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 units: twenty fingers
xp2 B2 GN2 VDDA GN2 sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
xn2 B2 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1 unit: ten fingers
xp1 B1 GN1 VDDA GN1 sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
xn1 B1 GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fifth unit: eight fingers (rises only with all the others, for D = 16)
xp0 B0 GN0 VDDA GN0 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xn0 B0 GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- half-unit dummy, wired like the column's +1/2 offset: two Cu in series, the
* midpoint on their two top plates, one bottom on DACN, the other held at VSS
xch1 MID DACN sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xch2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
* estimated wire load: the DACN-side bottom plate, as a column bit's plate (3 fF)
cw_hbot DACN VSS 3f
* midpoint reset: the column's, copied (long L for low leakage and injection)
xnmid MID RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- DACN reset to VSS: the column's reset switch, copied
xnrst DACN RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire load: DACN wiring, the column's COL wire estimate copied
cw_dacn DACN VSS 20f
.ends hw_dac
