settle: the column's plates settling after X rises, both edges, on the real column
* Every row switched on at once; a weight-1 plate rises through its bias inverter's PMOS, and a
* weight-0 plate, kicked up by COL through its unit, is pulled back by the bias inverter's NMOS.
* settle_us: from X's 50% rise until COL stays within 0.2 mV of its level 8 us later.
* zero_kick_mv: the highest excursion of a weight-0 plate; zero_us: until every such plate is
* back within 1 mV of VSS; zero_end_mv: the highest such plate 8 us after X; excursion_pct: the
* storage nodes' worst move, share of VDDA.

.include $ROOT/cells/humwell.spice

.param pattern = 42435
.param w0 = {floor(pattern/1) - 2*floor(pattern/2)}
.param w1 = {floor(pattern/2) - 2*floor(pattern/4)}
.param w2 = {floor(pattern/4) - 2*floor(pattern/8)}
.param w3 = {floor(pattern/8) - 2*floor(pattern/16)}
.param w4 = {floor(pattern/16) - 2*floor(pattern/32)}
.param w5 = {floor(pattern/32) - 2*floor(pattern/64)}
.param w6 = {floor(pattern/64) - 2*floor(pattern/128)}
.param w7 = {floor(pattern/128) - 2*floor(pattern/256)}
.param w8 = {floor(pattern/256) - 2*floor(pattern/512)}
.param w9 = {floor(pattern/512) - 2*floor(pattern/1024)}
.param w10 = {floor(pattern/1024) - 2*floor(pattern/2048)}
.param w11 = {floor(pattern/2048) - 2*floor(pattern/4096)}
.param w12 = {floor(pattern/4096) - 2*floor(pattern/8192)}
.param w13 = {floor(pattern/8192) - 2*floor(pattern/16384)}
.param w14 = {floor(pattern/16384) - 2*floor(pattern/32768)}
.param w15 = {floor(pattern/32768) - 2*floor(pattern/65536)}
.param tx = 2u
.param tend = {tx + 8u}
.csparam tx_c = {tx}
.csparam tend_c = {tend}

* ---- SUPPLIES
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vvddl vddl_s 0 {vdd}
rvddl vddl_s vddl 1
vvdda vdda_s 0 {vdda}
rvdda vdda_s vdda 1
vvss VSS 0 0

* ---- LINES FROM KIT CELLS
* RST high until 1 us, X rises at tx with XB falling half a cycle earlier
vrs rs VSS pwl(0 {vdd} 1u {vdd} 1.002u 0)
xbrs rs VSS VSS vddl vddl rst sky130_fd_sc_hd__buf_2
vxb xbs VSS pwl(0 {vdd} 1u {vdd} 1.002u 0)
xbxb xbs VSS VSS vddl vddl xbl sky130_fd_sc_hd__buf_4
vx xs VSS pwl(0 0 {tx} 0 {tx + 2n} {vdd})
xbx xs VSS VSS vddl vddl xl sky130_fd_sc_hd__buf_4
vof ofs_s VSS pwl(0 0 {tx} 0 {tx + 2n} {vdd})
xbof ofs_s VSS VSS vddl vddl ofs sky130_fd_sc_hd__buf_1
vofn ofsn_s VSS pwl(0 {vdd} {tx} {vdd} {tx + 2n} 0)
xbofn ofsn_s VSS VSS vddl vddl ofsn sky130_fd_sc_hd__buf_1
vlo lo_s VSS 0
xblo lo_s VSS VSS vddl vddl lo sky130_fd_sc_hd__buf_2
vhi hi_s VSS {vdd}
xbhi hi_s VSS VSS vddl vddl hi sky130_fd_sc_hd__buf_2

* ---- THE TOP
* comparator in reset, DAC groups at VSS, write driver idle, VCR at VSS
xtop lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ xl xl xl xl xl xl xl xl xl xl xl xl xl xl xl xl
+ xbl xbl xbl xbl xbl xbl xbl xbl xbl xbl xbl xbl xbl xbl xbl xbl
+ rst ofs ofsn hi hi hi hi hi hi lo lo lo VSS dec vdda vdd VSS humwell
xld dec VSS VSS vddl vddl decb sky130_fd_sc_hd__inv_1

* ---- STORED PATTERN
.ic v(xtop.xcol.xbit0.q)={vdda*w0} v(xtop.xcol.xbit0.qb)={vdda*(1-w0)} v(xtop.xcol.xbit0.b1)={vdda*(1-w0)} v(xtop.xcol.xbit0.b2)={vdda*w0}
.ic v(xtop.xcol.xbit1.q)={vdda*w1} v(xtop.xcol.xbit1.qb)={vdda*(1-w1)} v(xtop.xcol.xbit1.b1)={vdda*(1-w1)} v(xtop.xcol.xbit1.b2)={vdda*w1}
.ic v(xtop.xcol.xbit2.q)={vdda*w2} v(xtop.xcol.xbit2.qb)={vdda*(1-w2)} v(xtop.xcol.xbit2.b1)={vdda*(1-w2)} v(xtop.xcol.xbit2.b2)={vdda*w2}
.ic v(xtop.xcol.xbit3.q)={vdda*w3} v(xtop.xcol.xbit3.qb)={vdda*(1-w3)} v(xtop.xcol.xbit3.b1)={vdda*(1-w3)} v(xtop.xcol.xbit3.b2)={vdda*w3}
.ic v(xtop.xcol.xbit4.q)={vdda*w4} v(xtop.xcol.xbit4.qb)={vdda*(1-w4)} v(xtop.xcol.xbit4.b1)={vdda*(1-w4)} v(xtop.xcol.xbit4.b2)={vdda*w4}
.ic v(xtop.xcol.xbit5.q)={vdda*w5} v(xtop.xcol.xbit5.qb)={vdda*(1-w5)} v(xtop.xcol.xbit5.b1)={vdda*(1-w5)} v(xtop.xcol.xbit5.b2)={vdda*w5}
.ic v(xtop.xcol.xbit6.q)={vdda*w6} v(xtop.xcol.xbit6.qb)={vdda*(1-w6)} v(xtop.xcol.xbit6.b1)={vdda*(1-w6)} v(xtop.xcol.xbit6.b2)={vdda*w6}
.ic v(xtop.xcol.xbit7.q)={vdda*w7} v(xtop.xcol.xbit7.qb)={vdda*(1-w7)} v(xtop.xcol.xbit7.b1)={vdda*(1-w7)} v(xtop.xcol.xbit7.b2)={vdda*w7}
.ic v(xtop.xcol.xbit8.q)={vdda*w8} v(xtop.xcol.xbit8.qb)={vdda*(1-w8)} v(xtop.xcol.xbit8.b1)={vdda*(1-w8)} v(xtop.xcol.xbit8.b2)={vdda*w8}
.ic v(xtop.xcol.xbit9.q)={vdda*w9} v(xtop.xcol.xbit9.qb)={vdda*(1-w9)} v(xtop.xcol.xbit9.b1)={vdda*(1-w9)} v(xtop.xcol.xbit9.b2)={vdda*w9}
.ic v(xtop.xcol.xbit10.q)={vdda*w10} v(xtop.xcol.xbit10.qb)={vdda*(1-w10)} v(xtop.xcol.xbit10.b1)={vdda*(1-w10)} v(xtop.xcol.xbit10.b2)={vdda*w10}
.ic v(xtop.xcol.xbit11.q)={vdda*w11} v(xtop.xcol.xbit11.qb)={vdda*(1-w11)} v(xtop.xcol.xbit11.b1)={vdda*(1-w11)} v(xtop.xcol.xbit11.b2)={vdda*w11}
.ic v(xtop.xcol.xbit12.q)={vdda*w12} v(xtop.xcol.xbit12.qb)={vdda*(1-w12)} v(xtop.xcol.xbit12.b1)={vdda*(1-w12)} v(xtop.xcol.xbit12.b2)={vdda*w12}
.ic v(xtop.xcol.xbit13.q)={vdda*w13} v(xtop.xcol.xbit13.qb)={vdda*(1-w13)} v(xtop.xcol.xbit13.b1)={vdda*(1-w13)} v(xtop.xcol.xbit13.b2)={vdda*w13}
.ic v(xtop.xcol.xbit14.q)={vdda*w14} v(xtop.xcol.xbit14.qb)={vdda*(1-w14)} v(xtop.xcol.xbit14.b1)={vdda*(1-w14)} v(xtop.xcol.xbit14.b2)={vdda*w14}
.ic v(xtop.xcol.xbit15.q)={vdda*w15} v(xtop.xcol.xbit15.qb)={vdda*(1-w15)} v(xtop.xcol.xbit15.b1)={vdda*(1-w15)} v(xtop.xcol.xbit15.b2)={vdda*w15}

.control
set num_threads=1
save v(xtop.col) v(xl) v(vdda) v(vddl) v(xtop.xcol.xbit0.plate) v(xtop.xcol.xbit0.q) v(xtop.xcol.xbit1.plate) v(xtop.xcol.xbit1.q) v(xtop.xcol.xbit2.plate) v(xtop.xcol.xbit2.q) v(xtop.xcol.xbit3.plate) v(xtop.xcol.xbit3.q) v(xtop.xcol.xbit4.plate) v(xtop.xcol.xbit4.q) v(xtop.xcol.xbit5.plate) v(xtop.xcol.xbit5.q) v(xtop.xcol.xbit6.plate) v(xtop.xcol.xbit6.q) v(xtop.xcol.xbit7.plate) v(xtop.xcol.xbit7.q) v(xtop.xcol.xbit8.plate) v(xtop.xcol.xbit8.q) v(xtop.xcol.xbit9.plate) v(xtop.xcol.xbit9.q) v(xtop.xcol.xbit10.plate) v(xtop.xcol.xbit10.q) v(xtop.xcol.xbit11.plate) v(xtop.xcol.xbit11.q) v(xtop.xcol.xbit12.plate) v(xtop.xcol.xbit12.q) v(xtop.xcol.xbit13.plate) v(xtop.xcol.xbit13.q) v(xtop.xcol.xbit14.plate) v(xtop.xcol.xbit14.q) v(xtop.xcol.xbit15.plate) v(xtop.xcol.xbit15.q)
tran 2n $&tend_c uic
let half = v(vddl)[0]/2
meas tran txr when v(xl)=$&half rise=1
let n = length(v(xtop.col))
let cend = v(xtop.col)[n-1]
let hi2 = cend + 0.2m
let lo2 = cend - 0.2m
* last time COL was outside the band
let tout = txr
meas tran cmax max v(xtop.col) from=$&txr to=$&tend_c
meas tran cmin min v(xtop.col) from=$&txr to=$&tend_c
if cmax gt hi2
  meas tran ta when v(xtop.col)=$&hi2 cross=last
  if ta gt tout
    let tout = ta
  end
end
if cmin lt lo2
  meas tran tb when v(xtop.col)=$&lo2 cross=last
  if tb gt tout
    let tout = tb
  end
end
let settle_us = (tout - txr)*1e6
let kick = 0
let zus = 0
let zend = 0
let flips = 0
let exq = 0
let vd = v(vdda)[0]
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set np = "xtop.xcol.xbit{$i}.plate"
  set nq = "xtop.xcol.xbit{$i}.q"
  let flips = flips + (abs(v($nq)[n-1] - v($nq)[0]) gt 0.5*vd)
  meas tran qmin min v($nq) from=$&txr to=$&tend_c
  meas tran qmax max v($nq) from=$&txr to=$&tend_c
  if v($nq)[0] gt 0.5*vd
    let dq = vd - qmin
  else
    let dq = qmax
  end
  if dq gt exq
    let exq = dq
  end
  if v($nq)[0] lt 0.5*vd
    meas tran pk max v($np) from=$&txr to=$&tend_c
    if pk gt kick
      let kick = pk
    end
    if v($np)[n-1] gt zend
      let zend = v($np)[n-1]
    end
    if pk gt 1m
      meas tran tz when v($np)=1m fall=last
      if (tz - txr) gt zus
        let zus = tz - txr
      end
    end
  end
end
let zero_kick_mv = kick*1e3
let zero_us = zus*1e6
let colmv = cend*1e3
echo "col_mv = $&colmv"
echo "zero_kick_mv = $&zero_kick_mv"
echo "zero_us = $&zero_us"
let zero_end_mv = zend*1e3
echo "zero_end_mv = $&zero_end_mv"
echo "flipped = $&flips"
let excursion_pct = 100*exq/vd
echo "excursion_pct = $&excursion_pct"
echo "settle_us = $&settle_us"
.endc
.end
