"""thresh: the SAR's 16 decision thresholds at the column node, one ngspice run a sample.

The plan, section Benches, bench thresh, and the design review (DR3, DR7, DR9, DR11). A command
bench: signoff runs it once for each corner and mismatch sample, with the models and seed in
$SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST. It loads the whole analog top (humwell) with
the thresh harness (hw_sar and a bench-only user in d_cosim) into one ngspice session:

- all ones are written; then for each threshold k = 1..16, five full conversions with k-1 rows
  active (the harness's fixed schedule: conversion m is accepted at rising edge 74 + 10 m);
- before each conversion the column's reset level VCR (a port of humwell, driven here through
  a source resistance) is set by the search of hwmeas.search, within +-1 count of VSS;
- each conversion gives its count (k-1 or k: the decision at trial D = k) and a continuous
  figure of that decision: the comparator's integrating-node differential v(DN) - v(DP) at the
  moment their common mode rises through VX after CLKC falls in trial D = k (DN rises first for
  a decision COL > DACN). It is linear in the input near the threshold and holds the input
  pair's offset; the latch's own offset, which it misses, is found by the confirming steps;
- the flip level VCR*_k is the midpoint of the tightest bracket of opposite decisions, and the
  threshold error referred to the column node is e_k = VCR*_k - a/2 (hwmeas.search), where a
  is one count at the column node, measured in this run from the column's voltage after the
  plates settle with 15 rows active and with none.

It prints worst_mv (the largest |e_k|: row threshold_error), e1_mv .. e16_mv (each signed error:
the project's rows thresh_signed_k), mean_mv (the mean of e_k, mostly the comparator's offset;
DR7), step_mv (a), width_uv (the widest final bracket, or band) and crossed (the number of
thresholds whose decisions crossed: a high decision below a low one, so the decision depended on
the conversion's history; the flip is then the middle of the band between them, and width_uv
holds the band). A conversion that returns neither
k-1 nor k, a missing vector, a search without a bracket or any ngspice error exits non-zero.
"""

import os
import sys
from pathlib import Path

import numpy as np

from hwmeas.ngshared import Session, SimulationError
from hwmeas.search import Search, SearchError, summarise, threshold_error

FIRST_EDGE = 74       # rising edge that accepts conversion 0 (the harness's schedule)
SPACING = 10          # edges between conversions
PER_THRESHOLD = 5     # conversions a threshold
THRESHOLDS = range(1, 17)
FINAL_EDGE = 873      # fin
VX = 0.3              # V: common mode of DP and DN at which the figure is read (mid-integration)
COUNT_BITS = 5

SAVES = ["v(xtop.col)", "v(xtop.dacn)", "v(vcr)", "v(clkc)", "v(xtop.xcomp.dn)", "v(xtop.xcomp.dp)",
         "v(done)"] + [f"v(count{b})" for b in range(COUNT_BITS)]


def edge_time(edge, period):
    """Rising edge n at (n - 1/2) T (the clock starts low)."""
    return (edge - 0.5) * period


def trial_codes(n):
    """The SAR's trial codes in order for a result n (the plan, section The count): D = 16
    first; if kept, done; else a binary search on b3..b0."""
    codes, kept = [16], 0
    if n >= 16:
        return codes
    for bit in (8, 4, 2, 1):
        trial = kept | bit
        codes.append(trial)
        if n >= trial:
            kept = trial
    return codes


def decisive_trial(k):
    """Index (0..4) of the trial D = k on the search path of a result k-1 (the same path as k's
    up to that trial)."""
    codes = trial_codes(k - 1)
    if k not in codes:
        raise SearchError(f"threshold {k} is never tried on the way to {k - 1}")
    return codes.index(k)


def figure_at(time, high, low, t_fire, t_end, level=VX):
    """v(high) - v(low) where (v(high) + v(low))/2 first rises through level after t_fire,
    before t_end. With high = DN and low = DP, positive means the comparator is deciding
    COL > DACN."""
    window = (time >= t_fire) & (time <= t_end)
    if window.sum() < 3:
        raise SearchError("too few time points in the decision window")
    cm, diff = (high[window] + low[window]) / 2, high[window] - low[window]
    above = np.nonzero(cm >= level)[0]
    if not above.size or above[0] == 0:
        raise SearchError(f"the nodes never rose through {level} V in the window")
    i = above[0]
    share = (level - cm[i - 1]) / (cm[i] - cm[i - 1])
    return float(diff[i - 1] + share * (diff[i] - diff[i - 1]))


def count_at(session, t):
    """The count on the harness's outputs (0 or 1 V each) at time t."""
    time = session.vector("time")
    value = 0
    for bit in range(COUNT_BITS):
        level = float(np.interp(t, time, session.vector(f"v(count{bit})")))
        if 0.1 < level < 0.9:
            raise SimulationError(f"count bit {bit} is undefined ({level:.2f} V) at {t:.6g} s")
        value |= (level > 0.5) << bit
    return value


def harness(root, work):
    """The thresh harness's lines, with its nested includes read in and its compiled top
    linked into the run folder: ngspice lowers the case of a path in sim_args, so the model
    line names a lower-case link there (the run works in that folder)."""
    link = work / "thresh_top.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    built = root / "build/rtl/thresh_top.vvp"
    if not built.is_file():
        raise SimulationError(f"{built} is missing: run make rtl first")
    link.symlink_to(built)
    lines = []

    def read(path):
        for line in path.read_text().split("\n"):
            words = line.split()
            if words and words[0].lower() == ".include":
                read((path.parent / words[1].strip("'\"")).resolve())
            else:
                lines.append(line.replace('"$ROOT/build/rtl/thresh_top.vvp"', '"./thresh_top.vvp"'))

    read(root / "benches/lib/sar_thresh.spice")
    if not any("./thresh_top.vvp" in line for line in lines):
        raise SimulationError("the thresh harness names no build/rtl/thresh_top.vvp")
    return lines


def deck(root, work, header, netlist, vdd, vdda):
    return [
        "thresh: the SAR thresholds of humwell (written by hwmeas.thresh)",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/cells/humwell.spice",
        *harness(root, work),
        ".param per = 4u",
        f"vvdd vdd_s 0 {vdd}", "rvdd vdd_s vdd 1",
        f"vvddl vddl_s 0 {vdd}", "rvddl vddl_s vddl 1",
        f"vvdda vdda_s 0 pwl(0 0 2u {vdda})", "rvdda vdda_s vdda 1",
        "vvss VSS 0 0",
        f"vclk clk_s 0 pulse(0 {vdd} 2u 2n 2n {2e-6 - 2e-9} 4u)", "rclk clk_s clk 100",
        # VCR: the column's reset level, from a source through 1 kohm
        "vvcr vcr_s 0 dc 0", "rvcr vcr_s vcr 1k",
        "xtop wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0",
        "+ x15 x14 x13 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0",
        "+ xb15 xb14 xb13 xb12 xb11 xb10 xb9 xb8 xb7 xb6 xb5 xb4 xb3 xb2 xb1 xb0",
        "+ rst ofs ofsn gn4 gn3 gn2 gn1 gn0 clkc qen wen dout vcr dec vdda vdd VSS humwell",
        f".tran 0.2u {FINAL_EDGE * 4e-6}",
        ".save " + " ".join(SAVES),
        ".end",
    ]


def main():
    env = os.environ
    try:
        work = Path(env["SIGNOFF_DIR"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vdd, vdda = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDA"])
        quiet = float(env.get("SIGNOFF_QUIET", "1"))
    except (KeyError, ValueError) as error:
        sys.exit(f"thresh: missing or bad setting from signoff: {error}")
    if quiet != 1:
        sys.exit("thresh: the harness runs quiet mode only (the row sets quiet = 1)")
    root = Path(__file__).resolve().parent.parent
    period = 4e-6
    os.chdir(work)
    try:
        lines = deck(root, work, header, netlist, vdd, vdda)
    except SimulationError as error:
        sys.exit(f"thresh: {error}")
    session = Session(lines, work / "ngspice.log")
    try:
        nominal_step = vdda * 0.9 / 16   # first guesses only; the error uses the measured step
        # the figure is the pair's output differential: about 10 times the input (the pair's
        # gain before the latch, from the comparator's cnoise bench), used for the step after
        # the ideal level; the decisions do the rest
        # confirming steps of 0.5 mV, then 2 mV: the decision can lie over a millivolt from the
        # figure's zero (the latch's own offset and the history the decisions show)
        searches = {k: Search(nominal_step, slope=10.0, confirm=0.5e-3) for k in THRESHOLDS}
        swing = {}
        first = True
        for m in range(len(THRESHOLDS) * PER_THRESHOLD):
            k = m // PER_THRESHOLD + 1
            edge = FIRST_EDGE + SPACING * m
            search = searches[k]
            vcr = search.next()
            # VCR moves half a cycle after the last conversion's count is out (edge E-2 of
            # this one), while RST is still low, and reaches COL through the column reset from
            # edge E-1 to E+1
            session.run_until(edge_time(edge - 1.5, period), first=first, overshoot=period / 4)
            first = False
            session.command(f"alter vvcr dc={vcr:.9g}")
            # the plates settle in cycles E+1 and E+2; the first trial fires at the falling edge in E+3
            t_first = edge_time(edge + 3, period) + period / 2
            j = decisive_trial(k)
            t_fire = edge_time(edge + 3 + j, period) + period / 2
            # count and done are valid from edge E+8 to E+9
            t_done = edge_time(edge + 8, period) + period / 4
            time = session.run_until(t_done + period / 20, overshoot=period / 4)
            got = count_at(session, t_done)
            if got not in (k - 1, k):
                raise SearchError(f"threshold {k}: a conversion at VCR {vcr * 1e3:.3f} mV returned {got}")
            f = figure_at(time, session.vector("v(xtop.xcomp.dn)"), session.vector("v(xtop.xcomp.dp)"),
                          t_fire, t_fire + period / 2)
            search.add(vcr, f, got == k)
            print(f"# threshold {k}: VCR {vcr * 1e3:+.4f} mV -> count {got}, figure {f * 1e3:+.4f} mV",
                  file=sys.stderr, flush=True)
            if k in (1, 16) and m % PER_THRESHOLD == 0:
                col = float(np.interp(t_first - period / 50, time, session.vector("v(xtop.col)")))
                ref = float(np.interp(t_first - period / 50, time, session.vector("v(vcr)")))
                swing[k - 1] = col - ref
        step = (swing[15] - swing[0]) / 15
        errors, widths, crossed = {}, [], 0
        for k, search in searches.items():
            flip, width, cross = search.result()
            errors[k] = threshold_error(flip, step)
            widths.append(width)
            crossed += cross
        summary = summarise(errors)
    except (SearchError, SimulationError) as error:
        sys.exit(f"thresh: {error}; see {work / 'ngspice.log'}")
    finally:
        session.close()
    print(f"step_mv = {step * 1e3:.5f}")
    for k in THRESHOLDS:
        print(f"e{k}_mv = {errors[k] * 1e3:.5f}")
    print(f"mean_mv = {summary['mean'] * 1e3:.5f}")
    print(f"worst_k = {summary['worst_k']}")
    print(f"width_uv = {max(widths) * 1e6:.3f}")
    print(f"crossed = {crossed}")
    print(f"worst_mv = {summary['worst'] * 1e3:.5f}")


if __name__ == "__main__":
    main()
