* cnoise: input-referred noise of hw_comp over its integration window (estimate from .noise)
*
* ngspice has no periodic noise analysis and its devices are silent in transient, so this
* figure is an estimate from .noise at one operating point: the comparator's decision phase,
* tail on (CLKC low), inputs at a mid-scale common mode of 0.2 V, the integrating nodes DP and
* DN at the level they have in the middle of the integration. The mode is the corner's
* {quiet}: 0 fast (QEN low), 1 quiet (QEN high, the extra capacitance on DP and DN).
*
* Two copies of the comparator, both driven by kit sky130_fd_sc_hd cells on their own VDD:
* xt  clocked with real edges (1 MHz fast, 250 kHz quiet), inputs 0.2 V +- 0.25 mV: its second
*     decision gives the integration window T and the mid-integration level of DP and DN.
*     T runs from the integrating nodes' common mode leaving reset (rising through 20 mV,
*     after the tail's turn-on dip) to the latch outputs' common mode rising through 50 mV
*     (the cross-coupled PMOS conduct and the latch takes over).
* xn  biased at that point: CLKC held low, DP and DN held at the measured mid-integration level
*     through bench-only 1 GH inductors (noiseless, a short at DC, open above a few kHz; no
*     signal passes through them). .noise from v(DP, DN) to the input source vinp gives the
*     input-referred spectrum, 1 kHz to 10 GHz (sparse solver: KLU breaks .noise).
* hwmeas.noise integrates that spectrum over the window with the boxcar's sinc^2 weighting
* (for white noise the same as a noise bandwidth of 1/(2 T)) and prints noise_mv.
* This deck prints t_int_ns, gain (the pair's differential gain at the window's end, for a
* 0.5 mV input: the plan asks >= 5 before the latch) and cin_ff (the input capacitance of INP in
* this decision-phase operating point, at 10 MHz, INN held: the comparator's share of COL;
* below about 3 MHz the integrating node's finite conductance adds a Miller term that a
* window of 10 to 160 ns never sees).
* xn.DP and xn.DN are reached by their names inside hw_comp (ngspice joins a top-level node
* named so to the cell's node): a drawn hw_comp must keep those two labels.
* The inputs come from bench sources through kit poly resistors (about 100 ohm: their own
* noise, 1.3 nV/rtHz, is far below the comparator's) onto MIM loads like the column node's.

.options sparse
* ---- supplies: the noise copy's (its current is the tail's, printed), the clocked copy's,
* and the interface cells' own
vddc vddc 0 {vdd}
vddt vddt 0 {vdd}
vddl vddl 0 {vdd}

* ---- QEN for both copies, from a kit buffer: {quiet} selects the mode
vqin qin 0 {quiet*vdd}
xbq qin 0 0 vddl vddl QEN sky130_fd_sc_hd__buf_2

* ---- xt: clocked copy. CLKC high (reset) until 100 ns, then a 1 MHz (fast) or 250 kHz
* (quiet) clock with ns edges through a kit buffer; its second falling edge is measured.
vck ck 0 pulse({vdd} 0 100n 1n 1n {0.5u + 1.5u*quiet} {1u + 3u*quiet})
xbc ck 0 0 vddl vddl CLKT sky130_fd_sc_hd__buf_2
vtp tp 0 0.20025
xrtp tp INPT sky130_fd_pr__res_generic_po w=0.33 l=0.7
vtn tn 0 0.19975
xrtn tn INNT sky130_fd_pr__res_generic_po w=0.33 l=0.7
* the column node's load, about 2.9 pF (a MIM of the kit, c0 on the node)
xctp INPT 0 sky130_fd_pr__cap_mim_m3_1 w=37.9 l=37.9
xctn INNT 0 sky130_fd_pr__cap_mim_m3_1 w=37.9 l=37.9
xt INPT INNT CLKT QEN DECT vddt 0 hw_comp
* DEC's next stage: a kit inverter of the logic
xlt DECT 0 0 vddl vddl DECTB sky130_fd_sc_hd__inv_1

* ---- xn: the copy for .noise, tail on
vckn ckn 0 0
xbcn ckn 0 0 vddl vddl CLKN sky130_fd_sc_hd__buf_2
vinp ip 0 dc 0.2 ac 1
xrnp ip INPR sky130_fd_pr__res_generic_po w=0.33 l=0.7
* a 0 V ammeter: the comparator's own input current, for cin_ff
vsns INPR INPN 0
vinn in 0 dc 0.2
xrnn in INNN sky130_fd_pr__res_generic_po w=0.33 l=0.7
xcnp INPR 0 sky130_fd_pr__cap_mim_m3_1 w=37.9 l=37.9
xcnn INNN 0 sky130_fd_pr__cap_mim_m3_1 w=37.9 l=37.9
xn INPN INNN CLKN QEN DECN vddc 0 hw_comp
xln DECN 0 0 vddl vddl DECNB sky130_fd_sc_hd__inv_1
* the integrating nodes held at the mid-integration level (set in .control); the inductors
* are small during the transient (which only needs xt) and 1 GH for .noise
vmid mid 0 dc 0.3
lbp mid xn.DP 1u
lbn mid xn.DN 1u
* defined states for the operating point: the held DEC latch, and the tail-cut node RDY high
* (precharged, as in every decision phase before the latch resolves) so the tail is on
.nodeset v(xn.Q)=0 v(xn.QB)=1.8 v(xn.RDY)=1.8 v(xn.DONE)=0

.control
set num_threads=1
save v(CLKT) v(xt.DP) v(xt.DN) v(xt.OH) v(xt.OL) v(qin) v(vddl)
op
let qm = v(qin)/v(vddl)
let tper = 1e-6 + 3e-6*qm
let tstop = 100e-9 + tper + 0.3e-6 + 0.7e-6*qm
tran 0.5n $&tstop
let qm = v(qin)[0]/v(vddl)[0]
let tper = 1e-6 + 3e-6*qm
let half = v(vddl)[0]/2
let icm = (v(xt.DP) + v(xt.DN))/2
let ocm = (v(xt.OH) + v(xt.OL))/2
let dif = v(xt.DN) - v(xt.DP)
let tfall2 = 100e-9 + tper
meas tran tclk when v(CLKT)=$&half fall=2
meas tran tstart when icm=0.02 rise=1 td=$&tfall2
meas tran tend when ocm=0.05 rise=1 td=$&tfall2
if (tstart gt tclk) and (tend gt tstart)
  let tint = tend - tstart
  let tmid = (tstart + tend)/2
  meas tran vm find icm at=$&tmid
  meas tran dend find dif at=$&tend
  let gain = dend/0.5e-3
  let tint_ns = tint*1e9
  echo "t_int_ns = $&tint_ns"
  echo "gain = $&gain"
  let vmv = vm*1e3
  echo "v_mid_mv = $&vmv"
  echo "$&tint $&qm" > cnoise_window.txt
  delete all
  alter vmid dc = $&vm
  alter lbp 1e9
  alter lbn 1e9
  op
  let itail = -i(vddc)*1e6
  echo "tail_ua = $&itail"
  if itail gt 0.1
    ac lin 1 10meg 10meg
    let cin = imag(i(vsns)/v(INPN))/(2*pi*10e6)
    let cin_ff = abs(cin)*1e15
    echo "cin_ff = $&cin_ff"
    noise v(xn.DP, xn.DN) vinp dec 20 1k 10g
    * the spectral densities are the plot before the integrated one
    setplot previous
    wrdata cnoise_spectrum.txt inoise_spectrum
  else
    echo "cnoise: the tail is off at the noise operating point (not the decision phase)"
  end
else
  echo "cnoise: the integration window was not found (no decision in the clocked copy)"
end
.endc
.end
