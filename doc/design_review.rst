humwell design review
=====================

This is the project's one review table. It holds every finding of the plan's review (DR1 to
DR12), of the review of the built column at the typical corner (DR13 to DR30), of the review of
the drawn column (DR31 to DR36) and the two cases of the second reading of the plan (R1, R2).
Each line gives the failing case, its severity, the
fix (or the reason for none), the test or run that covers it, and its status. Figures are from
the extracted column where it is drawn, from the runs named in doc/failures.md.

Severity is **high** where the case breaks a binding row of the specification, **medium** where
it breaks a budget of the plan or a measurement, and **low** otherwise. Status is **shown** where
the named test or run exists, runs in CI and passes; **open** where it runs and its figure is not
met yet (the row stands in signoff/pending with its reason); **pending** where the part that
carries it is not built yet (also in signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR1
     - Single VDDA inverters as DAC and offset drivers put every bottom plate at VDDA in reset,
       so every conversion reads 16.
     - high
     - Active-low GN and OFSN; the logic holds them high in reset.
     - func converts counts 0 and 1 (func.count_errors) and prints the plates' held level in
       reset (func.reset_plate_mv, project row reset_plate) and the write edges' kick on them
       (func.reset_kick_mv, project row reset_kick, failure 55); the RTL bench requires rst, xb,
       gn, ofsn high and ofs low in reset.
     - shown; the kick of about 18 mV on the extracted column is open
   * - DR2
     - func read the pattern again after all ones overwrote it.
     - medium
     - Ramp, all ones and counts 0..16, then 0xA5C3, single-row reads, its popcount, reads again.
     - func.read_errors.
     - shown
   * - DR3
     - VCR tied inside the top left thresh nothing to move.
     - medium
     - VCR is a port of humwell.
     - thresh runs on the same top as func.
     - shown
   * - DR4
     - Share under 85% at the low-cap corner with a small unit and a large pair.
     - high
     - Cu = 170 fF; share read with the comparator at its decision-phase load.
     - colshare at every corner (row unit_cap_share), and on the drawn column (row
       column_share).
     - shown: 92.9% at ff on the extracted column (colshare)
   * - DR5
     - The gate lines' energy was in neither power figure.
     - medium
     - The flow loads each output with its line; power prints the interface cells apart.
     - power.lines_uw; the flow's power_uw with every output loaded by its line.
     - shown: power_logic 0.7742 uW with the line loads (flow, run E in the README)
   * - DR6
     - C_DACN against an extracted C_COL; a half unit with its midpoint on a bottom plate.
     - high
     - Midpoint on the top plates; DACN's wire load copies the extracted COL wiring; project row
       dac_match.
     - colshare (dac_match) at every corner.
     - shown: dac_match -0.014% at tt on the extracted column
   * - DR7
     - Pair gain near 1 at a large overdrive; a large latch offset.
     - high
     - Long-L current-limited tail, pair of 56 um2 each in moderate inversion.
     - thresh prints each sample's mean error (thresh.mean_mv); cnoise prints the gain.
     - shown
   * - DR8
     - A free-running clock on 21 flops costs the whole power limit.
     - high
     - Clock gating by phase.
     - power_logic from the routed netlist.
     - shown: 0.774 uW routed at tt with the workload (limit 1 uW); the total is open (DR36)
   * - DR9
     - thresh by bisection and full quiet func runs far over the CI aim.
     - medium
     - One ngspice run a sample, a search steered by decisions; quiet func converts counts only.
     - signoff's bench times in CI.
     - shown: see DR22
   * - DR10
     - The kit's "sf" section named as slow NMOS, so the slow-NMOS write never ran.
     - high
     - Corners named by what they do; write at ss and snfp.
     - write at ss and snfp in CI (row write_time); write at fnsp 0 C in the crossings run.
     - shown in CI; crossings recorded in doc/crossings.md (write 0.77 us at fnsp cold)
   * - DR11
     - thresh moving VCR far leaves COL's reset switch unlike DACN's.
     - medium
     - VCR within +-1 count of VSS; the count set by active rows.
     - thresh refuses a step outside.
     - shown
   * - DR12
     - Settling budgeted at ss only; slow PMOS misses rising edges.
     - high
     - Rising edges at slow PMOS cold, falling at slow NMOS cold.
     - settle at ss and snfp in CI; slow PMOS cold in the crossings run.
     - shown in CI (settle); crossings recorded in doc/crossings.md (0.65 us at fnsp cold)
   * - DR13
     - At ss and snfp, 0 C, the plate's bias inverter carried 25 nA: 2.8 us of slewing, active
       plates following COL through a decision, one count wrong at ss.
     - high
     - Bias PMOS fingers in the other half's pull-up well (forward-biased while they conduct),
       low-Vt bias NMOS; two settling cycles before the first trial.
     - settle at ss and snfp with 0xA5C3 and 0xFFFE (project rows plate_settle, plate_zero);
       func at every corner in both modes; decide with the real column.
     - open: settle and func met; decide misses at ss and snfp
   * - DR14
     - DAC, offset and write-driver PMOS with their wells on gate lines: 4.6 uA and plates
       0.065% low at ff, GN edges coupled into the plates.
     - high
     - NMOS switches gated at VDD from VDDA and to VSS; no n-well on a gate line. The offset
       gets its own complementary line OFS.
     - dac_match at every corner; power at ff in the corners run.
     - shown: dac_match within 0.015% at tt, ss and ff
   * - DR15
     - After the VDDA ramp every bit sat at its metastable point; the figure was set by the
       bench's kick currents.
     - high
     - The logic writes 0 into every bit at reset release (all WL for two cycles), then raises
       ready; no kicks in any bench.
     - func.startup_faults at every corner after a ramp; the RTL bench checks the power-on write
       and a slip that drops it.
     - shown: startup_faults 0 at every corner after a ramp, extracted column
   * - DR16
     - colshare's AC test on VDDA read driver gain and a comparator pole, not capacitance.
     - medium
     - Settled large-signal steps of every plate and DAC group.
     - colshare at every corner.
     - shown
   * - DR17
     - thresh assumed a slope of 10 V/V (5.5 in the runs); 8 mV brackets.
     - high
     - A search steered by decisions, brackets of 0.5 mV or less, the worse edge reported, a
       wider bracket fails the sample.
     - thresh; one sample run twice.
     - shown; one sample run twice gave identical figures, again after the step control of
       failure 59
   * - DR18
     - Decisions contradicted the pair's own figure in several samples.
     - high
     - Cause traced with the latch nodes saved; completion only on a resolved latch.
     - decide; thresh.crossed at 0 (project row thresh_crossed).
     - cause found (failure 47); the tight tolerance gave way to a short step while each trial
       resolves (failure 59); row thresh_crossed
   * - DR19
     - A gate-level estimate of the first hw_sar gave 0.91 uW.
     - high
     - At most about 8 flop-clocks a cycle.
     - power_logic from the routed netlist.
     - shown: 1.20 flop clocks and 2.16 latch openings a cycle, 0.774 uW routed; the 0.55 uW
       budget is open (DR36)
   * - DR20
     - The bench tops compared counts with ``!=``, so an unknown count counted no error.
     - medium
     - Case inequality ``!==`` in every top.
     - benches/sv tops; the RTL bench.
     - shown
   * - DR21
     - cnoise ran at 0.2 V common mode only; the triode tail at 0.42 V was never shown.
     - medium
     - cnoise at the lowest and highest input common mode, the worse printed.
     - cnoise at every corner.
     - shown: worst 0.156 mV fast, 0.098 mV quiet, at ff
   * - DR22
     - A whole sign-off run took about 335 core-minutes.
     - medium
     - The new thresh search; rows at extra corners moved to ``make corners``; thresh at the
       default tolerances with a short step only while trials resolve (failure 59).
     - CI's time.
     - shown: run E in the README took 25.5 minutes on 8 cores and 192.0 core-minutes, thresh
       4.3 a sample; func's 46 core-minutes stay over the plan's 35 (bench-time in
       signoff/pending, failure 76)
   * - DR23
     - pytest judged the logic's lock figures; slips were text replacements.
     - medium
     - The logic bench becomes a command bench with [[fault]] patches.
     - signoff's logic rows and faults.
     - shown: bench logic (logic.failures, logic.unknown_outputs) and the planted fault in the
       request rule; pytest checks the bench's parsing only
   * - DR24
     - Printed figures that no row judged.
     - medium
     - A project row for each.
     - rows write_others, power_count, func_excursion, reset_plate, thresh_width,
       thresh_crossed.
     - shown
   * - DR25
     - X-to-COL coupling of 0.1 fF follows VDD and has no counterpart on DACN; the half unit's
       bottom plate faces down.
     - high
     - Coupling at most 0.05 fF a row, a VSS plane under that plate, dummies at the ends.
     - colshare and dac_match on the extracted column.
     - shown: worst row 0.018 fF from X to COL; column_share on the extracted column
   * - DR26
     - The plate fix strengthened only the rising edge; a weight-0 plate kicked by 0.32 V floats
       through a decision.
     - high
     - Low-Vt bias NMOS, 8 um at l 0.5.
     - settle with 0xFFFE and 0xA5C3 at ss and snfp (zero_us, zero_end_mv).
     - shown in settle; the comparator's held gates took the kick off the plates (failure 61):
       decide 0 wrong decisions wherever it gives a figure, none in quiet mode at ff (failure 64)
   * - DR27
     - A 12 um forward-biased bias PMOS costs 13 nA a stored 1 at tt and 15 fF on b1.
     - medium
     - Six 1 um fingers inside the other half's pull-up well.
     - power at tt; write at fnsp 0 C (crossings).
     - shown: power 0.31 uW at tt
   * - DR28
     - The logic budget did not add up.
     - medium
     - Logic with lines 0.55 uW, comparator 0.15 uW.
     - power_logic; total_power_uw.
     - open: comparator 0.143 uW (0.286 pJ a decision), logic with lines 0.774 uW (DR36)
   * - DR29
     - A completion gate on OH or OL conducts once the tail is cut.
     - high
     - OH and OL on NMOS gates only; the difference sensed by an NMOS gated by one output with
       its source on the other.
     - decide's energy a decision; power.
     - shown: a NAND output latch set from precharged SETB and RSTB (failures 62, 63), 0.297 pJ
       at tt in fast mode
   * - DR30
     - DEC valid half a cycle after CLKC falls is the very edge that keeps it.
     - medium
     - A settling bound measured by decide and used in the SDC.
     - decide prints t_dec_ns; the flow's slack_slow.
     - shown: decide's mid-range decisions settle in 122.5 ns fast and 283.3 ns quiet at ss
       (run E), inside the SDC's 130 ns; code 16's trial with every row active settles later,
       within the low half (func); latches borrow it (failure 79)
   * - DR31
     - cnoise referred the pair's window noise to its held gate, not to COL; the held gate's
       capacitance grows once the tail turns on, so a difference on COL reaches the pair scaled
       by about 0.62 at ff, 70 C.
     - medium
     - cnoise measures the gain from COL to the pair against a copy with driven gates and refers
       the window term through it; the held kT/C term was already at COL. The same gain puts the
       pair's offset at about 1.8 mV sigma at COL (failure 66).
     - cnoise at every corner prints held_gain_lo and held_gain_hi beside the noise; a test with a
       known gain catches a factor of 2 and a swapped pair of states.
     - shown for the noise (0.303 mV quiet, 0.387 mV fast at ff); the plan's 4.0 mV offset split
       is not met, the binding threshold_error is (failure 66)
   * - DR32
     - RST rose with X at the end of a conversion while XB, GN and OFSN returned half a cycle
       later, so the active plates floated while RST pulled COL to VCR.
     - high
     - RST rises one cycle after X closes, once every bottom plate is back at VSS. func prints the
       lowest level of COL, DACN, the offset plate, every DAC group and every bit plate (row
       lowest_level).
     - func at every corner, both modes; the RTL bench fails an RST raised while a row, group or
       offset line is active.
     - open: DACN no longer goes below -32 mV, but the fast return edges drag the plates still
       held at VSS below it, -338.9 mV at ff in run E (failure 67)
   * - DR33
     - The crossings record predated the sampled front end.
     - medium
     - make crossings rerun on the current design.
     - doc/crossings.md, naming its commit.
     - shown: make crossings on commit 8ecc256, every row met (decide 0 wrong decisions at all
       five crossings, both modes)
   * - DR34
     - hw_comp's comment said the sampling switches open before the tail turns on; the tail
       leads, harmless only with a sharp CLKC edge.
     - low
     - The comment says the tail leads and why; the logic's SDC gives clkc a max transition.
     - decide's kick difference; the flow's SDC.
     - shown: the SDC holds clkc to 0.15 ns at the slow Liberty file (about 0.09 ns at tt, sharper
       than the kit inv_2 that decide drives it with, 0.12 ns at tt; failure 74)
   * - DR35
     - decide had no figure in quiet mode at ff: a judged input drifted 100 to 260 uV from its
       calibration.
     - medium
     - The trapezoidal rule rang on the DAC's driven plates; decide integrates with Gear
       (failure 65). The setup check stays.
     - decide at every corner, both modes and patterns.
     - shown: 0 wrong decisions in all 20 runs, judged inputs 244 to 357 uV
   * - DR36
     - The ten-cycle logic clocks about 27 flops a cycle (1.95 uW at gate level, 8.4 uW routed
       with the stock clock tree), against 0.55 uW for the logic with its lines.
     - high
     - A phase code decoded glitch-free, each SAR bit clocked at its own trial, x held in
       latches, gated clocks, and a clock tree of the smallest buffers.
     - the flow's power_uw from the routed netlist with the workload's activity; the goal
       total_power_uw.
     - open: 1.20 flop clocks and 2.16 latch openings a cycle (SAR decisions in latches), 0.774 uW
       routed (power_logic met), total 1.0147 uW against 1 uW in run E (failures 75 and 80)
   * - R1
     - Request capture and back-pressure were undefined: one pulse of start could give 8 or 16.
     - medium
     - A ready output and a valid/ready rule; x and quiet captured with an accepted start, addr
       and din with an accepted we; a write wins over a start on the same edge.
     - The RTL bench changes x after acceptance and queues two writes in a conversion.
     - shown
   * - R2
     - Three sigma of an absolute error misses a zero-mean spread of either sign.
     - medium
     - Project rows thresh_signed_1 to thresh_signed_16 hold mean +- 3 sigma of each signed
       error within +-6 mV.
     - thresh, 25 samples.
     - see signoff/pending
