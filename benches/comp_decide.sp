* comp_decide: hw_comp deciding between a DAC code and a column-like node, +-0.5 mV
* A plain deck written by hand; its regular PWL lists were typed out once by a one-off loop
* and checked by eye.
*
* INN is DACN of a hw_dac at the code {code} (default 8, mid-scale; --at code=N for another);
* INP is a column-like node: the column's load (16 kit MIM units with their plates held at
* VSS, the half unit with its midpoint reset, the COL wire and bottom-plate estimates) reset
* through the column's reset switch to VCR, which a bench source drives through a kit poly
* resistor (about 10 kohm). After each reset both nodes float, as COL and DACN do, so the
* comparator's kickback acts on both alike. Every gate line (RST, GN4..GN0, CLKC, QEN) comes
* from a kit sky130_fd_sc_hd buffer on its own VDD source with ns edges; DEC drives a kit
* inverter, as the logic's input.
*
* Three conversions, each as the plan's (section Conversion) cut to two trials: a cycle of
* reset (RST high, every GN high, CLKC high), a cycle with RST low and GN at the first
* trial, 16, then GN at the code from the next rising edge and CLKC falling half a cycle
* later (one decision a conversion). The clock is 1 MHz in fast mode and
* 250 kHz in quiet mode ({quiet}). The differences INP - INN at the three decisions are
* +dvt, -dvt, +dvt ({dvt} = 0.5 mV unless set), so DEC must read 1, 0, 1 and flips at the
* second and third.
* The column node's level after its reset differs from VCR by the reset switch's charge
* injection, so VCR is set in two passes: the first measures INP - INN just before each
* decision, the second corrects VCR and decides; the differences reached are printed (uV).
*
* Prints: dec1 dec2 dec3 (DEC half a cycle after each CLKC fall, in units of VDD),
* errors (decisions that are wrong), dv1_uv dv2_uv dv3_uv, t_dec2_ns and t_dec3_ns (from
* CLKC's 50% fall to DEC within 10% of its new rail), and e_dec_pj (the comparator's energy
* from its VDD over the clock cycle of the second decision, reset edge included), and
* kick_col_mv, kick_dacn_mv: how far each input has moved 60 ns into the third decision
* (the comparator's kickback; the two differ where the nodes' fast capacitance differs:
* the DAC's driven units sit behind weak-inversion pull-ups, the column-like node's
* plates here are tied to VSS).

.param code = 8
* the input difference at the decisions (+dvt, -dvt, +dvt), dvt > 0; --at dvt=1m for another
.param dvt = 0.5m
.csparam dvt_c = {dvt}
.param per = {quiet > 0.5 ? 4u : 1u}
.param b4 = {floor(code/16)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}
* active-low group lines: GN = ~{b3|b4, b2|b4, b1|b4, b0|b4, b4}
.param g4 = {1 - max(b3, b4)}
.param g3 = {1 - max(b2, b4)}
.param g2 = {1 - max(b1, b4)}
.param g1 = {1 - max(b0, b4)}
.param g0 = {1 - b4}
* VCR for the three conversions (set again by the second pass)
.param vguess = {vdda*code/17.6}
.param vcr1 = {vguess}
.param vcr2 = {vguess}
.param vcr3 = {vguess}
.csparam per_c = {per}
.csparam vguess_c = {vguess}

* ---- supplies: the comparator's, the DAC's array supply, the interface cells' own
vddc vddc 0 {vdd}
vdda vdda 0 {vdda}
vddl vddl 0 {vdd}

* ---- gate lines through kit buffers. Conversion k (k = 0, 1, 2) starts at 3k periods:
* RST high for one period; then RST low with GN at the first trial, 16 (every group driven),
* for one period; then GN at the code from the next rising edge, and CLKC low for the half
* period from 2.5 periods (the plan's SAR order: trial 16 first, then the code).
vrs rs 0 pwl(0 {vdd} {1*per} {vdd} {1*per+2n} 0 {3*per} 0 {3*per+2n} {vdd} {4*per} {vdd}
+ {4*per+2n} 0 {6*per} 0 {6*per+2n} {vdd} {7*per} {vdd} {7*per+2n} 0)
xbr rs 0 0 vddl vddl RST sky130_fd_sc_hd__buf_2
vg4 s4 0 pwl(0 {vdd} {1*per} {vdd} {1*per+2n} 0 {2*per} 0 {2*per+2n} {g4*vdd}
+ {3*per} {g4*vdd} {3*per+2n} {vdd} {4*per} {vdd} {4*per+2n} 0 {5*per} 0
+ {5*per+2n} {g4*vdd} {6*per} {g4*vdd} {6*per+2n} {vdd} {7*per} {vdd} {7*per+2n} 0
+ {8*per} 0 {8*per+2n} {g4*vdd})
vg3 s3 0 pwl(0 {vdd} {1*per} {vdd} {1*per+2n} 0 {2*per} 0 {2*per+2n} {g3*vdd}
+ {3*per} {g3*vdd} {3*per+2n} {vdd} {4*per} {vdd} {4*per+2n} 0 {5*per} 0
+ {5*per+2n} {g3*vdd} {6*per} {g3*vdd} {6*per+2n} {vdd} {7*per} {vdd} {7*per+2n} 0
+ {8*per} 0 {8*per+2n} {g3*vdd})
vg2 s2 0 pwl(0 {vdd} {1*per} {vdd} {1*per+2n} 0 {2*per} 0 {2*per+2n} {g2*vdd}
+ {3*per} {g2*vdd} {3*per+2n} {vdd} {4*per} {vdd} {4*per+2n} 0 {5*per} 0
+ {5*per+2n} {g2*vdd} {6*per} {g2*vdd} {6*per+2n} {vdd} {7*per} {vdd} {7*per+2n} 0
+ {8*per} 0 {8*per+2n} {g2*vdd})
vg1 s1 0 pwl(0 {vdd} {1*per} {vdd} {1*per+2n} 0 {2*per} 0 {2*per+2n} {g1*vdd}
+ {3*per} {g1*vdd} {3*per+2n} {vdd} {4*per} {vdd} {4*per+2n} 0 {5*per} 0
+ {5*per+2n} {g1*vdd} {6*per} {g1*vdd} {6*per+2n} {vdd} {7*per} {vdd} {7*per+2n} 0
+ {8*per} 0 {8*per+2n} {g1*vdd})
vg0 s0 0 pwl(0 {vdd} {1*per} {vdd} {1*per+2n} 0 {2*per} 0 {2*per+2n} {g0*vdd}
+ {3*per} {g0*vdd} {3*per+2n} {vdd} {4*per} {vdd} {4*per+2n} 0 {5*per} 0
+ {5*per+2n} {g0*vdd} {6*per} {g0*vdd} {6*per+2n} {vdd} {7*per} {vdd} {7*per+2n} 0
+ {8*per} 0 {8*per+2n} {g0*vdd})
xb4 s4 0 0 vddl vddl GN4 sky130_fd_sc_hd__buf_2
xb3 s3 0 0 vddl vddl GN3 sky130_fd_sc_hd__buf_2
xb2 s2 0 0 vddl vddl GN2 sky130_fd_sc_hd__buf_2
xb1 s1 0 0 vddl vddl GN1 sky130_fd_sc_hd__buf_2
xb0 s0 0 0 vddl vddl GN0 sky130_fd_sc_hd__buf_2
vck ck 0 pwl(0 {vdd} {2.5*per} {vdd} {2.5*per+2n} 0 {3*per} 0 {3*per+2n} {vdd}
+ {5.5*per} {vdd} {5.5*per+2n} 0 {6*per} 0 {6*per+2n} {vdd} {8.5*per} {vdd} {8.5*per+2n} 0
+ {9*per} 0 {9*per+2n} {vdd})
xbc ck 0 0 vddl vddl CLKC sky130_fd_sc_hd__buf_2
vq qs 0 {quiet*vdd}
xbq qs 0 0 vddl vddl QEN sky130_fd_sc_hd__buf_2

* ---- INN: the reference DAC at the code
xdac GN4 GN3 GN2 GN1 GN0 RST DACN vdda vddl 0 hw_dac

* ---- INP: a column-like node reset to VCR (the bench's source through a kit resistor)
vvcr vcrs 0 pwl(0 {vcr1} {3*per} {vcr1} {3*per+2n} {vcr2} {6*per} {vcr2} {6*per+2n} {vcr3})
xrvcr vcrs VCR 0 sky130_fd_pr__res_high_po w=0.35 l=11.5
* the column reset switch and the half-unit offset pair, as the column's (its driven bottom
* held at VSS here: no offset step, the node stays at VCR)
xncr COL RST VCR 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xch1 MIDC COL sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xch2 MIDC 0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xnmid MIDC RST 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the 16 units, plates at VSS (no row active)
xu15 COL 0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xu14 COL 0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xu13 COL 0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xu12 COL 0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xu11 COL 0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xu10 COL 0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xu9 COL 0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xu8 COL 0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xu7 COL 0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xu6 COL 0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xu5 COL 0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xu4 COL 0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xu3 COL 0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xu2 COL 0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xu1 COL 0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xu0 COL 0 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
* estimated wire load: COL's wiring and the half unit's bottom plate, as the column's
cw_col COL 0 20f
cw_hbot COL 0 3f

* ---- the comparator, DEC into a kit inverter of the logic
xcmp COL DACN CLKC QEN DEC vddc 0 hw_comp
xld DEC 0 0 vddl vddl DECB sky130_fd_sc_hd__inv_1

.control
set num_threads=1
let per = per_c
let tstop = 9.3*per
save v(COL) v(DACN) v(DEC) v(CLKC) v(vddl) i(vddc)
* ---- pass 1: VCR at its first guess; INP - INN just before each decision
tran 1n $&tstop
let t1 = 2.5*per - 5n
let t2 = 5.5*per - 5n
let t3 = 8.5*per - 5n
meas tran a1 find v(COL) at=$&t1
meas tran n1 find v(DACN) at=$&t1
meas tran a2 find v(COL) at=$&t2
meas tran n2 find v(DACN) at=$&t2
meas tran a3 find v(COL) at=$&t3
meas tran n3 find v(DACN) at=$&t3
* ---- pass 2: move each VCR by the error from its target (+0.5, -0.5, +0.5 mV)
let g = vguess_c
let dt = dvt_c
let c1 = g + (dt - (a1 - n1))
let c2 = g + (-dt - (a2 - n2))
let c3 = g + (dt - (a3 - n3))
alterparam vcr1 = $&c1
alterparam vcr2 = $&c2
alterparam vcr3 = $&c3
reset
tran 1n $&tstop
let per = per_c
let t1 = 2.5*per - 5n
let t2 = 5.5*per - 5n
let t3 = 8.5*per - 5n
meas tran a1 find v(COL) at=$&t1
meas tran n1 find v(DACN) at=$&t1
meas tran a2 find v(COL) at=$&t2
meas tran n2 find v(DACN) at=$&t2
meas tran a3 find v(COL) at=$&t3
meas tran n3 find v(DACN) at=$&t3
let dv1_uv = (a1 - n1)*1e6
let dv2_uv = (a2 - n2)*1e6
let dv3_uv = (a3 - n3)*1e6
echo "dv1_uv = $&dv1_uv"
echo "dv2_uv = $&dv2_uv"
echo "dv3_uv = $&dv3_uv"
let vh = v(vddl)[0]
let half = vh/2
let lo10 = 0.1*vh
let hi90 = 0.9*vh
let s1 = 3*per - 5n
let s2 = 6*per - 5n
let s3 = 9*per - 5n
meas tran d1 find v(DEC) at=$&s1
meas tran d2 find v(DEC) at=$&s2
meas tran d3 find v(DEC) at=$&s3
let dec1 = d1/vh
let dec2 = d2/vh
let dec3 = d3/vh
echo "dec1 = $&dec1"
echo "dec2 = $&dec2"
echo "dec3 = $&dec3"
let errors = (dec1 lt 0.9) + (dec2 gt 0.1) + (dec3 lt 0.9)
echo "errors = $&errors"
let f2 = 5.5*per
let f3 = 8.5*per
meas tran tf2 when v(CLKC)=$&half fall=1 td=$&f2
meas tran tf3 when v(CLKC)=$&half fall=1 td=$&f3
meas tran tv2 when v(DEC)=$&lo10 fall=1 td=$&f2
meas tran tv3 when v(DEC)=$&hi90 rise=1 td=$&f3
let t_dec2_ns = (tv2 - tf2)*1e9
let t_dec3_ns = (tv3 - tf3)*1e9
echo "t_dec2_ns = $&t_dec2_ns"
echo "t_dec3_ns = $&t_dec3_ns"
* the kickback: how far each input moves from 5 ns before the third CLKC fall to 60 ns after
let w0 = 8.5*per - 5n
let w1 = 8.5*per + 60n
meas tran kc0 find v(COL) at=$&w0
meas tran kc1 find v(COL) at=$&w1
meas tran kn0 find v(DACN) at=$&w0
meas tran kn1 find v(DACN) at=$&w1
let kick_col_mv = (kc1 - kc0)*1e3
let kick_dacn_mv = (kn1 - kn0)*1e3
echo "kick_col_mv = $&kick_col_mv"
echo "kick_dacn_mv = $&kick_dacn_mv"
let e0 = 5.5*per - 100n
let e1 = 6.5*per - 100n
meas tran q2 integ i(vddc) from=$&e0 to=$&e1
let e_dec_pj = -q2*vh*1e12
echo "e_dec_pj = $&e_dec_pj"
.endc
.end
