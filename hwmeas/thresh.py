"""thresh: the SAR's 16 decision thresholds at the column node, one ngspice run a sample."""

import os
import sys
import time as clock
from pathlib import Path

import numpy as np

from hwmeas.ngshared import Session, SimulationError
from hwmeas.search import Search, SearchError, summarise, threshold_error

# SCHEDULE
# conversion m is accepted at rising edge FIRST_EDGE + SPACING m; its trials show GN at edges
# E + FIRST_TRIAL .. E + FIRST_TRIAL + 4 and fire at the falling edges after them; the count is
# valid from edge E + FIRST_TRIAL + 5
FIRST_EDGE = 74
SPACING = 10
FIRST_TRIAL = 3
PERIOD = 4e-6          # quiet mode, 250 kHz

THRESHOLDS = range(1, 17)
WIDTH = 0.5e-3         # V: widest bracket accepted
MAX_STEPS = 12         # conversions a threshold before the sample fails
VX = 0.3               # V: integrating nodes' common mode where the figure is read
COUNT_BITS = 5

# SIMULATION
# The comparator's output latch holds a few femtocoulombs, far below ngspice's default charge
# tolerance (1e-14 C), so with the default the step control never sees that latch and it
# changed state within one step while neither input drove it. A tighter tolerance keeps it.
# KLU because the default solver stopped on "timestep too small" 2 ns into one mismatch sample.
OPTIONS = ".options chgtol=1e-16 klu"
MAX_STEP = PERIOD / 20

SAVES = ["v(xtop.col)", "v(vcr)", "v(xtop.xcomp.dn)", "v(xtop.xcomp.dp)"] + \
    [f"v(count{b})" for b in range(COUNT_BITS)]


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
        f"vvdd vdd_s 0 {vdd}", "rvdd vdd_s vdd 1",
        f"vvddl vddl_s 0 {vdd}", "rvddl vddl_s vddl 1",
        f"vvdda vdda_s 0 pwl(0 0 2u {vdda})", "rvdda vdda_s vdda 1",
        "vvss VSS 0 0",
        f"vclk clk_s 0 pulse(0 {vdd} {PERIOD / 2} 2n 2n {PERIOD / 2 - 2e-9} {PERIOD})", "rclk clk_s clk 100",
        # column reset level and the bench user's next-threshold request, set by the search
        "vvcr vcr_s 0 dc 0", "rvcr vcr_s vcr 1k",
        "vadv adv_s 0 dc 0", "radv adv_s adv 1k",
        "xtop wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0",
        "+ x15 x14 x13 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0",
        "+ xb15 xb14 xb13 xb12 xb11 xb10 xb9 xb8 xb7 xb6 xb5 xb4 xb3 xb2 xb1 xb0",
        "+ rst ofs ofsn gn4 gn3 gn2 gn1 gn0 clkc qen wen dout vcr dec vdda vdd VSS humwell",
        OPTIONS,
        f".tran {MAX_STEP} 1",
        ".save " + " ".join(SAVES),
        ".end",
    ]


def convert(session, m, k, vcr, advance, vdd, first):
    """Conversion m at threshold k with the column reset at vcr: (count, figure, time)."""
    edge = FIRST_EDGE + SPACING * m

    # VCR and adv change between the two edges before the start, while RST is high
    session.run_until(edge_time(edge - 1.5, PERIOD), first=first, overshoot=PERIOD / 4)
    session.command(f"alter vvcr dc={vcr:.9g}")
    session.command(f"alter vadv dc={vdd if advance else 0}")

    j = decisive_trial(k)
    t_fire = edge_time(edge + FIRST_TRIAL + j, PERIOD) + PERIOD / 2
    t_done = edge_time(edge + FIRST_TRIAL + 5, PERIOD) + PERIOD / 4
    time = session.run_until(t_done + PERIOD / 20, overshoot=PERIOD / 4)
    got = count_at(session, t_done)
    if got not in (k - 1, k):
        raise SearchError(f"threshold {k}: a conversion at VCR {vcr * 1e3:.3f} mV returned {got}")
    figure = figure_at(time, session.vector("v(xtop.xcomp.dn)"), session.vector("v(xtop.xcomp.dp)"),
                       t_fire, t_fire + PERIOD / 2)
    return got, figure, time


def swing_at(session, time, m):
    """COL above VCR just before the first trial of conversion m."""
    edge = FIRST_EDGE + SPACING * m
    t = edge_time(edge + FIRST_TRIAL, PERIOD) + PERIOD / 2 - PERIOD / 50
    col = float(np.interp(t, time, session.vector("v(xtop.col)")))
    return col - float(np.interp(t, time, session.vector("v(vcr)")))


def search_all(session, vdd, nominal_step):
    """Every threshold's search, each started at its neighbour's flip: {k: Search} and the
    swing of COL with none and with 15 rows active."""
    searches, swing = {}, {}
    m = 0
    start, slope, flip_figure = None, None, 0.0
    for k in THRESHOLDS:
        search = Search(nominal_step, start=start, slope=slope, flip_figure=flip_figure,
                        width=WIDTH, max_steps=MAX_STEPS)
        searches[k] = search
        while (vcr := search.next()) is not None:
            advance = k > 1 and not search.steps
            got, figure, time = convert(session, m, k, vcr, advance, vdd, first=(m == 0))
            search.add(vcr, figure, got == k)
            print(f"# threshold {k}: VCR {vcr * 1e3:+.4f} mV -> count {got}, figure {figure * 1e3:+.4f} mV",
                  file=sys.stderr, flush=True)
            if k in (1, 16) and len(search.steps) == 1:
                swing[k - 1] = swing_at(session, time, m)
            m += 1
        start = search.result()[0]
        slope = search.local_slope() or slope
        flip_figure = search.flip_figure_seen()
    return searches, swing, m


def main():
    """Prints step_mv (one count at the column node, from 15 rows and none), e1_mv .. e16_mv,
    mean_mv, worst_k, width_uv (the widest final bracket), crossed (thresholds whose decisions
    crossed inside it), conversions and worst_mv. Exits non-zero with the reason when
    a conversion returns neither k-1 nor k, a vector is missing, a bracket stays open or
    ngspice fails."""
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
    os.chdir(work)
    try:
        lines = deck(root, work, header, netlist, vdd, vdda)
    except SimulationError as error:
        sys.exit(f"thresh: {error}")
    began = clock.process_time()
    session = Session(lines, work / "ngspice.log")
    try:
        # the nominal count (share 0.9 of VDDA over 16) only bounds VCR; errors use the measured one
        searches, swing, conversions = search_all(session, vdd, vdda * 0.9 / 16)
        step = (swing[15] - swing[0]) / 15
        errors, widths, crossed = {}, [], 0
        for k, search in searches.items():
            _, low, high, cross = search.result()
            errors[k] = threshold_error(low, high, step)
            widths.append(abs(high - low))
            crossed += cross
        summary = summarise(errors)
    except (SearchError, SimulationError) as error:
        sys.exit(f"thresh: {error}; see {work / 'ngspice.log'}")
    finally:
        session.close()
        print(f"# {(clock.process_time() - began) / 60:.2f} core-minutes", file=sys.stderr)
    print(f"step_mv = {step * 1e3:.5f}")
    for k in THRESHOLDS:
        print(f"e{k}_mv = {errors[k] * 1e3:.5f}")
    print(f"mean_mv = {summary['mean'] * 1e3:.5f}")
    print(f"worst_k = {summary['worst_k']}")
    print(f"width_uv = {max(widths) * 1e6:.3f}")
    print(f"crossed = {crossed}")
    print(f"conversions = {conversions}")
    print(f"worst_mv = {summary['worst'] * 1e3:.5f}")


if __name__ == "__main__":
    main()
