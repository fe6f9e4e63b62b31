func: the whole humwell column at transistor level, with its SAR logic in d_cosim
* The plan, section Benches, bench func, and the design review (DR1, DR2, DR12):
*   1. the array supply VDDA ramps from 0 V; each bit's wells are checked against its stored
*      value (startup_faults: a bit whose b2 is not q, whose b1 is not qb, or whose q and qb
*      are not complementary within 20% of VDDA);
*   2. all ones written, counts 0..16 converted (x = 2^n - 1); each wrong count is a count
*      error (count_errors). The storage nodes' worst excursion while the 17 conversions run
*      is printed (excursion_pct of VDDA; the plan's budget is under 10%);
*   3. fast mode only: the pattern 0xA5C3 written, each bit read as a single-row count, all
*      rows converted (its popcount, 8), each bit read again; each wrong read is a read error
*      (read_errors).
* errors = count_errors + read_errors (rows function_tt and function).
* The bottom plates' highest level while RST is high before the first conversion is printed
* (reset_plate_mv, DR1: every bottom plate at VSS in reset).
* The logic (hw_sar) runs in Icarus through d_cosim, with a bench-only user around it; its
* lines reach humwell through kit sky130_fd_sc_hd cells on their own supply VDDL, and DEC
* returns through one (the harness). VCR is tied to VSS, as the application does.
* Clock: 1 MHz in fast mode, 250 kHz in quiet mode ({quiet}). The stop time is a count of
* clock cycles of the sequence, not a time.

.include $ROOT/cells/humwell.spice
.include $ROOT/benches/lib/sar_func.spice

.param per = {quiet > 0.5 ? 4u : 1u}
* fin rises at rising edge 582 in fast mode and 221 in quiet mode (edge n at (n - 1/2) T)
.param ncyc = {quiet > 0.5 ? 221 : 582}
.param tramp = 2u
.csparam per_c = {per}
.csparam vdda_c = {vdda}
.csparam tramp_c = {tramp}

* ---- supplies: each through a small source resistance
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vvddl vddl_s 0 {vdd}
rvddl vddl_s vddl 1
vvdda vdda_s 0 pwl(0 0 {tramp} {vdda})
rvdda vdda_s vdda 1
* ---- the clock: real edges (2 ns) through a source resistance into the harness
vclk clk_s 0 pulse(0 {vdd} {per/2} 2n 2n {per/2 - 2n} {per})
rclk clk_s clk 100
* ---- one ground: VSS is the substrate and the harness's ground
vvss VSS 0 0

* ---- start-up noise (bench-only). ngspice's transient has no noise, so a simulated bit with
* no mismatch stays at its metastable point after the ramp, where silicon resolves from noise.
* At the end of the ramp each bit's q gets one 100 ns current pulse of 8.5 nA (0.85 fC, about
* 10 mV on q's 85 fF, most of it the bias inverter's gates: about one sigma of the cell's own
* mismatch offset), its sign from a fixed seed (Python's random.Random(130), not chosen by
* result). The check of the wells follows 3.25 cycles later, before the first word line.
ikick0 VSS xtop.xcol.xbit0.q pwl(0 0 {tramp} 0 {tramp + 1n} -8.5e-09 {tramp + 101n} -8.5e-09 {tramp + 102n} 0)
ikick1 VSS xtop.xcol.xbit1.q pwl(0 0 {tramp} 0 {tramp + 1n} -8.5e-09 {tramp + 101n} -8.5e-09 {tramp + 102n} 0)
ikick2 VSS xtop.xcol.xbit2.q pwl(0 0 {tramp} 0 {tramp + 1n} -8.5e-09 {tramp + 101n} -8.5e-09 {tramp + 102n} 0)
ikick3 VSS xtop.xcol.xbit3.q pwl(0 0 {tramp} 0 {tramp + 1n} -8.5e-09 {tramp + 101n} -8.5e-09 {tramp + 102n} 0)
ikick4 VSS xtop.xcol.xbit4.q pwl(0 0 {tramp} 0 {tramp + 1n} 8.5e-09 {tramp + 101n} 8.5e-09 {tramp + 102n} 0)
ikick5 VSS xtop.xcol.xbit5.q pwl(0 0 {tramp} 0 {tramp + 1n} -8.5e-09 {tramp + 101n} -8.5e-09 {tramp + 102n} 0)
ikick6 VSS xtop.xcol.xbit6.q pwl(0 0 {tramp} 0 {tramp + 1n} 8.5e-09 {tramp + 101n} 8.5e-09 {tramp + 102n} 0)
ikick7 VSS xtop.xcol.xbit7.q pwl(0 0 {tramp} 0 {tramp + 1n} -8.5e-09 {tramp + 101n} -8.5e-09 {tramp + 102n} 0)
ikick8 VSS xtop.xcol.xbit8.q pwl(0 0 {tramp} 0 {tramp + 1n} 8.5e-09 {tramp + 101n} 8.5e-09 {tramp + 102n} 0)
ikick9 VSS xtop.xcol.xbit9.q pwl(0 0 {tramp} 0 {tramp + 1n} -8.5e-09 {tramp + 101n} -8.5e-09 {tramp + 102n} 0)
ikick10 VSS xtop.xcol.xbit10.q pwl(0 0 {tramp} 0 {tramp + 1n} 8.5e-09 {tramp + 101n} 8.5e-09 {tramp + 102n} 0)
ikick11 VSS xtop.xcol.xbit11.q pwl(0 0 {tramp} 0 {tramp + 1n} 8.5e-09 {tramp + 101n} 8.5e-09 {tramp + 102n} 0)
ikick12 VSS xtop.xcol.xbit12.q pwl(0 0 {tramp} 0 {tramp + 1n} -8.5e-09 {tramp + 101n} -8.5e-09 {tramp + 102n} 0)
ikick13 VSS xtop.xcol.xbit13.q pwl(0 0 {tramp} 0 {tramp + 1n} 8.5e-09 {tramp + 101n} 8.5e-09 {tramp + 102n} 0)
ikick14 VSS xtop.xcol.xbit14.q pwl(0 0 {tramp} 0 {tramp + 1n} -8.5e-09 {tramp + 101n} -8.5e-09 {tramp + 102n} 0)
ikick15 VSS xtop.xcol.xbit15.q pwl(0 0 {tramp} 0 {tramp + 1n} 8.5e-09 {tramp + 101n} 8.5e-09 {tramp + 102n} 0)

* ---- the analog top; VCR tied to VSS
xtop wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ x15 x14 x13 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ xb15 xb14 xb13 xb12 xb11 xb10 xb9 xb8 xb7 xb6 xb5 xb4 xb3 xb2 xb1 xb0
+ rst ofsn gn4 gn3 gn2 gn1 gn0 clkc qen wen dout VSS dec vdda vdd VSS humwell

.tran {per / 20} {ncyc * per}

.control
set num_threads=1
run
let tend = time[length(time) - 1] - 0.25 * per_c
* ---- logic results: the sequencer's error counts, 8 bits each, read at the end
meas tran tfin when v(fin) = 0.5 rise=1
* a sequence that never finished has no tfin: the next line then stops the run with an error
let finished = tfin
let ce = 0
let re = 0
foreach b 0 1 2 3 4 5 6 7
  set n1 = "count_err{$b}"
  set n2 = "read_err{$b}"
  meas tran cbit find v($n1) at=$&tend
  meas tran rbit find v($n2) at=$&tend
  if cbit > 0.5
    let ce = ce + 2^$b
  end
  if rbit > 0.5
    let re = re + 2^$b
  end
end
* ---- start-up: just before the first word line rises (edge 6, at 5.5 T)
let tchk = 5.25 * per_c
let sf = 0
let rp = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set nq = "xtop.xcol.xbit{$i}.q"
  set nqb = "xtop.xcol.xbit{$i}.qb"
  set nb1 = "xtop.xcol.xbit{$i}.b1"
  set nb2 = "xtop.xcol.xbit{$i}.b2"
  meas tran sq find v($nq) at=$&tchk
  meas tran sqb find v($nqb) at=$&tchk
  meas tran sb1 find v($nb1) at=$&tchk
  meas tran sb2 find v($nb2) at=$&tchk
  if abs(sq - sqb) < 0.8 * vdda_c
    let sf = sf + 1
  else
    if abs(sb2 - sq) > 0.2 * vdda_c
      let sf = sf + 1
    else
      if abs(sb1 - sqb) > 0.2 * vdda_c
        let sf = sf + 1
      end
    end
  end
end
* ---- reset levels (DR1): bottom plates while RST is high, from the end of the ramp to the
* first conversion (the column's plates, the DAC's group bottoms and the offset's driven bottom)
meas tran tc1 when v(conv) = 0.5 rise=1
let t0 = tramp_c + per_c
foreach node xtop.xcol.xbit0.plate xtop.xcol.xbit7.plate xtop.xcol.xbit15.plate xtop.xdac.b8 xtop.xdac.b4 xtop.xdac.b2 xtop.xdac.b1 xtop.xdac.b0 xtop.xcol.ofsb
  meas tran pl max v($node) from=$&t0 to=$&tc1
  if pl > rp
    let rp = pl
  end
end
* ---- disturbance while computing: all ones stored over the 17 count conversions; the
* worst excursion of q below VDDA or qb above VSS
meas tran tc17 when v(conv) = 0.5 fall=17
let ex = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set nq = "xtop.xcol.xbit{$i}.q"
  set nqb = "xtop.xcol.xbit{$i}.qb"
  meas tran qlo min v($nq) from=$&tc1 to=$&tc17
  meas tran qbhi max v($nqb) from=$&tc1 to=$&tc17
  if vdda_c - qlo > ex
    let ex = vdda_c - qlo
  end
  if qbhi > ex
    let ex = qbhi
  end
end
let expct = 100 * ex / vdda_c
let rpmv = 1000 * rp
let errs = ce + re
echo "count_errors = $&ce"
echo "read_errors = $&re"
echo "errors = $&errs"
echo "startup_faults = $&sf"
echo "excursion_pct = $&expct"
echo "reset_plate_mv = $&rpmv"
.endc
.end
