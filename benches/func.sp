func: the whole humwell column at transistor level with its SAR logic in d_cosim
* count_errors: wrong counts of 0..16 with all ones stored; read_errors: wrong single-row reads
* and popcount of 0xA5C3 (fast mode only); startup_faults: bits whose wells disagree with the
* value the power-on write stored, read after a VDDA ramp with nothing else pushing the bits.

.include $ROOT/cells/humwell.spice
.include $ROOT/benches/lib/sar_func.spice

.param per = {quiet > 0.5 ? 4u : 1u}
* fin rises at rising edge 637 fast, 243 quiet; edge n lies at (n - 1/2) T
.param ncyc = {quiet > 0.5 ? 243 : 637}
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

* ---- the analog top; VCR tied to VSS
xtop wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ x15 x14 x13 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ xb15 xb14 xb13 xb12 xb11 xb10 xb9 xb8 xb7 xb6 xb5 xb4 xb3 xb2 xb1 xb0
+ rst ofs ofsn gn4 gn3 gn2 gn1 gn0 clkc qen wen dout VSS dec vdda vdd VSS humwell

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
* ---- START-UP
* after the power-on write, before the first user write's word line (edge 11)
let tchk = 10.25 * per_c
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
  let bad = (abs(sq - sqb) lt 0.8 * vdda_c) + (sq gt 0.2 * vdda_c)
  let bad = bad + (abs(sb2 - sq) gt 0.2 * vdda_c) + (abs(sb1 - sqb) gt 0.2 * vdda_c)
  if bad > 0
    let sf = sf + 1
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
