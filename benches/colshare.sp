colshare: the column's unit-capacitance share and the reference's match, AC charge share
* The plan, section Benches, bench colshare, and the design review (DR4, DR6).
* The whole analog top (humwell) in its conversion state with every row active: all bits
* hold 1 (b2 at VDDA), every row switch X on and plate reset XB off, the column and DACN
* resets off (RST low), the offset's driven bottom held at VSS (OFSN high), every DAC group's
* bottom at VDDA (GN low). The comparator sits at its decision-phase operating point, as in
* the bench cnoise: tail on (CLKC low), its integrating nodes DP and DN held at their
* mid-integration level through bench-only inductors (a short at DC, open at the test
* frequency), its held latch set by .nodeset.
* An AC signal on VDDA reaches COL through the 16 units and the column node's total
* capacitance, and DACN through the DAC's 16 units and DACN's total:
*   v(COL)/v(VDDA)  = 16 Cu / C_COL    = share          (row unit_cap_share, >= 85 %)
*   v(DACN)/v(VDDA) = 16 Cu / C_DACN
* and with equal units (no mismatch in this bench) their ratio is C_DACN / C_COL:
*   dac_match_pct = 100 (v(COL)/v(DACN) - 1)               (project row dac_match, +-0.15 %)
* Every line is held by a kit sky130_fd_sc_hd buffer on its own supply VDDL.

.include $ROOT/cells/humwell.spice

* ---- supplies through small source resistances; VDDA carries the test signal
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vvddl vddl_s 0 {vdd}
rvddl vddl_s vddl 1
vvdda vdda_s 0 dc {vdda} ac 1
rvdda vdda_s vdda 1
vvss VSS 0 0

* ---- static lines from kit buffers: hi at VDDL, lo at VSS, qen from {quiet}
vhin hin VSS {vdd}
xbhi hin VSS VSS vddl vddl hi sky130_fd_sc_hd__buf_4
vlin lin VSS 0
xblo lin VSS VSS vddl vddl lo sky130_fd_sc_hd__buf_4
vqin qin VSS {quiet * vdd}
xbq qin VSS VSS vddl vddl qen sky130_fd_sc_hd__buf_2

* WL low, X high, XB low, RST low, OFS low, OFSN high, GN low, CLKC low, WEN low, DOUT low; VCR at VSS
xtop lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo hi lo lo lo lo lo lo qen lo lo VSS dec vdda vdd VSS humwell
* DEC's next stage: the logic's input cell
xld dec VSS VSS vddl vddl decb sky130_fd_sc_hd__buf_1

* ---- the comparator's integrating nodes at their mid-integration level (bench-only)
vmid mid VSS dc 0.3
lbp mid xtop.xcomp.DP 1e9
lbn mid xtop.xcomp.DN 1e9
.nodeset v(xtop.xcomp.Q)=0 v(xtop.xcomp.QB)={vdd} v(xtop.xcomp.RDY)={vdd} v(xtop.xcomp.DONE)=0
* every bit holds 1
.nodeset v(xtop.xcol.xbit0.q)={vdda} v(xtop.xcol.xbit0.qb)=0 v(xtop.xcol.xbit1.q)={vdda} v(xtop.xcol.xbit1.qb)=0
.nodeset v(xtop.xcol.xbit2.q)={vdda} v(xtop.xcol.xbit2.qb)=0 v(xtop.xcol.xbit3.q)={vdda} v(xtop.xcol.xbit3.qb)=0
.nodeset v(xtop.xcol.xbit4.q)={vdda} v(xtop.xcol.xbit4.qb)=0 v(xtop.xcol.xbit5.q)={vdda} v(xtop.xcol.xbit5.qb)=0
.nodeset v(xtop.xcol.xbit6.q)={vdda} v(xtop.xcol.xbit6.qb)=0 v(xtop.xcol.xbit7.q)={vdda} v(xtop.xcol.xbit7.qb)=0
.nodeset v(xtop.xcol.xbit8.q)={vdda} v(xtop.xcol.xbit8.qb)=0 v(xtop.xcol.xbit9.q)={vdda} v(xtop.xcol.xbit9.qb)=0
.nodeset v(xtop.xcol.xbit10.q)={vdda} v(xtop.xcol.xbit10.qb)=0 v(xtop.xcol.xbit11.q)={vdda} v(xtop.xcol.xbit11.qb)=0
.nodeset v(xtop.xcol.xbit12.q)={vdda} v(xtop.xcol.xbit12.qb)=0 v(xtop.xcol.xbit13.q)={vdda} v(xtop.xcol.xbit13.qb)=0
.nodeset v(xtop.xcol.xbit14.q)={vdda} v(xtop.xcol.xbit14.qb)=0 v(xtop.xcol.xbit15.q)={vdda} v(xtop.xcol.xbit15.qb)=0


.control
set num_threads=1
op
* the operating point must be the conversion state: every bit at 1, the comparator's tail on
let okbits = 1
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set nq = "xtop.xcol.xbit{$i}.q"
  set nb2 = "xtop.xcol.xbit{$i}.b2"
  if v($nq) < 0.8 * v(vdda)
    let okbits = 0
  end
  if v($nb2) < 0.8 * v(vdda)
    let okbits = 0
  end
end
print okbits v(xtop.col) v(xtop.dacn) v(xtop.xcomp.tail)
if okbits < 0.5
  echo "Error: the operating point is not the conversion state (a bit does not hold 1)"
end
ac lin 5 50k 200k
meas ac gcol find vm(xtop.col) at=100k
meas ac gdac find vm(xtop.dacn) at=100k
let share = 100 * gcol
let dshare = 100 * gdac
let match = 100 * (gcol / gdac - 1)
echo "share_pct = $&share"
echo "dac_share_pct = $&dshare"
echo "dac_match_pct = $&match"
.endc
.end
