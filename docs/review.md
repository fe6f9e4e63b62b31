# humwell design review table

One line for each finding of the plan's design review (the design review of the plan, its table
of findings DR1 to DR12), with the test or run of this project that shows its fix, and its status.
Status words: **shown** (the named test or run exists and passes in CI), **open** (the test or run
exists and its figure is not met yet, listed in signoff/pending), **pending** (the part that
carries it is not built yet, listed in signoff/pending under the key named).

| id | finding (short) | test or run here | status |
|---|---|---|---|
| DR1 | Single VDDA drivers with G = 0 in reset put every bottom at VDDA; every conversion reads 16 | Active-low GN and OFSN in hw_dac, hw_column and hw_sar. func converts counts 0 and 1 (func.count_errors) and prints the bottom plates' highest level while RST is high (func.reset_plate_mv); the Icarus bench of the RTL (tests/rtl, run by tests/test_rtl.py) requires rst, xb, gn, ofsn high after reset. The sign-off reset test (row logic_reset) is pending under `logic-reset-test`. | shown (func, RTL bench); reset row pending |
| DR2 | func read the pattern again after all ones overwrote it | func's sequencer (benches/sv/func_top.sv) orders ramp, all ones and counts 0..16, then pattern 0xA5C3, single-row reads, all-rows popcount, single-row reads again; func.read_errors counts both reads and the popcount | shown |
| DR3 | VCR tied inside the top: nothing for thresh to move | VCR is a port of humwell (cells/humwell.spice); thresh drives it on the same top and harness that func uses | shown |
| DR4 | Share under 85% at the low-cap corner with a small Cu and a large pair | Cu = 170 fF; colshare measures the share at all five corners with the comparator at its decision-phase operating point (row unit_cap_share) | shown: 92.6 % at least, at ff (colshare, the CI script's run on commit 873f86e) |
| DR5 | Gate-line energy in neither power figure | power prints the interface cells' VDD apart (power.lines_uw); the flow's line power (row power_logic) is pending under `flow` | power.lines_uw shown; comparison pending |
| DR6 | C_DACN against an extracted C_COL; half-unit midpoint | Half-unit midpoint on the two top plates (hw_column, hw_dac); DACN's wire load copies COL's; project row dac_match from colshare at every corner. The drawn column and its extracted COL wiring are pending under `layout` | open: dac_match is missed at ff (+0.38 %) and fnsp (+0.19 %), met at tt, ss, snfp (signoff/pending gives the cause); drawn column pending |
| DR7 | Pair gain about 1 at a 1 V overdrive; latch offset large | Long-L current-limited tail, PMOS pair >= 45 um2 (hw_comp); thresh prints each sample's mean threshold error (thresh.mean_mv) beside the worst (worst_mv) | shown; the row threshold_error itself is open (signoff/pending) |
| DR8 | Free-running clock costs the whole power limit | Clock gating by phase in rtl/hw_sar.sv; power_logic from the routed netlist is pending under `flow` | pending |
| DR9 | thresh by bisection and full quiet func runs over the CI aim | thresh: one ngspice run a sample, secant search; quiet func runs convert counts only; bench times recorded in the README | shown |
| DR10 | Skewed corner named by the kit's label | Corners named by what they do (the locked limits); write runs at ss and snfp in CI (row write_time); write at fnsp 0 C belongs to the crossings run, pending under `crossings-run` | CI part shown; crossings pending |
| DR11 | thresh moving VCR far leaves COL's reset switch unlike DACN's | thresh sets the count near each threshold by the active rows and keeps VCR within +-1 count of VSS (hwmeas/thresh.py refuses a step outside) | shown |
| DR12 | Settling budgeted at ss only | func runs at snfp and fnsp in CI (rows function, count_errors); the crossings run (slow PMOS at 0 C) is pending under `crossings-run` | CI part shown; crossings pending |
