"""latch: does hw_comp's output latch take the pair's decision, over mismatch samples and corners."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
ROOT = Path(__file__).resolve().parent.parent

# parameter files' level, and the rescap file's name
RESCAP = {"tt": ("nom", "typical__cap_typical"), "ss": ("high", "high__cap_high"),
          "ff": ("low", "low__cap_low")}

# DECISIONS
# Alternating wide inputs set and reset the latch from either state; the small ones resolve
# slowly, so DONE comes late and the outputs spread less when the tail is cut. One set runs
# at the bottom of the column's range and one at its top.
STEPS = [30e-3, -30e-3, 30e-3, 30e-3, -30e-3, -30e-3, 1e-3, -1e-3, 0.2e-3, -0.2e-3, 0.2e-3]
COMMON = [0.015, 0.43]


def header(process, vdd, temp, quiet, seed):
    """The kit's continuous models with mismatch on, one draw a seed."""
    level, rescap = RESCAP[process]
    lines = [f"* {process} {vdd} V {temp} C quiet={quiet} seed={seed}",
             ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_{level}.spice",
             f".include {KIT}/continuous/parameters_cap_{level}.spice"]
    for name in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {KIT}/continuous/models_{name}.spice")
    lines += [f".include {KIT}/corners/{process}.spice",
              f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{rescap}.spice",
              f".include {KIT}/rescap/res_{rescap}__lin.spice",
              f".option seed={seed}", f".temp {temp}"]
    return lines


def schedule(period):
    """Inputs' pwl points: each decision's input is applied a quarter period into its reset."""
    decisions = [(common, step) for common in COMMON for step in STEPS]
    p, n = [], []
    for k, (common, step) in enumerate(decisions):
        t = (k + 0.25) * period
        p += [(t, common + step / 2), (t + 1e-9, common + step / 2)]
        n += [(t, common - step / 2), (t + 1e-9, common - step / 2)]
    return decisions, p, n


def deck(cell, process, vdd, temp, quiet, seed, data):
    period = 4e-6 if quiet else 1e-6
    decisions, p, n = schedule(period)
    stop = (len(decisions) + 0.1) * period

    def pwl(points):
        body = " ".join(f"{t:.6g} {v:.6g}" for t, v in points[1:])
        return f"pwl(0 {points[0][1]:.6g} {body})"

    lines = ["latch: hw_comp's output latch, one mismatch sample"]
    lines += header(process, vdd, temp, quiet, seed)
    lines += [f".include {cell}",
              f"vdd vdd 0 {vdd}",
              f"vclk clkc 0 pulse({vdd} 0 {period / 2:.6g} 0.2n 0.2n {period / 2 - 0.2e-9:.6g} {period:.6g})",
              f"vqen qen 0 {vdd if quiet else 0}",
              f"vinp inp 0 {pwl(p)}",
              f"vinn inn 0 {pwl(n)}",
              "xc inp inn clkc qen dec vdd 0 hw_comp",
              "cdec dec 0 2f",
              f".ic v(xc.q)=0 v(xc.qb)={vdd}",
              ".options chgtol=1e-16",
              ".control",
              "set num_threads=1",
              f"tran 1n {stop:.6g} 0 2n",
              f"wrdata {data} v(xc.oh) v(xc.ol) v(dec) v(xc.done) v(xc.q) v(xc.qb) v(clkc)",
              ".endc", ".end"]
    return decisions, period, "\n".join(lines) + "\n"


# SET LEVEL
# Every device after the outputs, copied from the cell, with OH ramped slowly against a low
# OL: the levels of OH at which DONE rises and at which DEC follows. The tail is cut at the
# first, so the winning output must not need to climb further for the second.
AFTER_OUTPUTS = "* COMPLETION"
RAMP = 2e-6


def level_deck(cell, process, vdd, temp, seed, data, forced=False):
    """With forced, DONE is driven high ahead of the ramp in place of its own gate."""
    text = Path(cell).read_text()
    body = text[text.index(AFTER_OUTPUTS):text.index(".ends")]
    keep = [line for line in body.splitlines() if line.startswith("x")
            and not (forced and line.split()[1] == "DONE")]
    lines = ["latch level: OH that sets hw_comp's output latch"]
    lines += header(process, vdd, temp, 0, seed)
    lines += [".subckt part OH OL CLKC DEC VDD VSS"] + keep + [".ends",
              f"vdd vdd 0 {vdd}",
              f"vdone xp.done 0 pwl(0 0 15n 0 15.2n {vdd})" if forced else "",
              f"vclk clkc 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)",
              f"voh oh 0 pwl(0 0 20n 0 {20e-9 + RAMP:.6g} 1.2)",
              "vol ol 0 0.02",
              "xp oh ol clkc dec vdd 0 part",
              f".ic v(xp.q)=0 v(xp.qb)={vdd}",
              ".options chgtol=1e-16",
              ".control", "set num_threads=1",
              f"tran 1n {40e-9 + RAMP:.6g}",
              f"wrdata {data} v(oh) v(dec) v(xp.done)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def levels(vdd, data):
    """OH where DONE and DEC first pass VDD/2."""
    table = np.loadtxt(data)
    oh, dec, done = table[:, 1], table[:, 3], table[:, 5]
    first = lambda v: float(oh[np.argmax(v > vdd / 2)]) if np.any(v > vdd / 2) else float("nan")
    return first(done), first(dec)


def judge(decisions, period, vdd, data):
    """A row per decision: the pair's side, DEC, both outputs and Q/QB 5 ns before reset; None
    when the run stopped before the last decision was read."""
    table = np.loadtxt(data)
    time = table[:, 0]
    if time[-1] < len(decisions) * period - 5e-9:
        return None
    oh, ol, dec, done, q, qb = (table[:, 2 * i + 1] for i in range(6))
    rows = []
    for k, (common, step) in enumerate(decisions):
        t = (k + 1) * period - 5e-9
        at = lambda v: float(np.interp(t, time, v))
        pair = at(oh) > at(ol)
        resolved = abs(at(oh) - at(ol)) > 0.3
        took = (at(dec) > vdd / 2) == pair
        rows.append(dict(k=k, common=common, step=step, oh=at(oh), ol=at(ol), dec=at(dec),
                         done=at(done), q=at(q), qb=at(qb), resolved=resolved, took=took))
    return rows


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       env=env, check=False)


def one(args, seed):
    """One sample's decisions, a row each; None if ngspice wrote no data."""
    folder = Path(args.out).resolve() / f"{args.process}_{args.vdd}_{args.temp}_q{args.quiet}" / f"s{seed}"
    data = folder / "wave.txt"
    decisions, period, text = deck(Path(args.cell).resolve(), args.process, args.vdd, args.temp,
                                   args.quiet, seed, data)
    run(folder, text)
    if not data.exists():
        return seed, None
    rows = judge(decisions, period, args.vdd, data)
    data.unlink()
    return seed, rows


def one_level(args, seed):
    folder = Path(args.out).resolve() / f"level{'_forced' if args.forced else ''}_{args.process}_{args.vdd}_{args.temp}" / f"s{seed}"
    data = folder / "wave.txt"
    run(folder, level_deck(Path(args.cell).resolve(), args.process, args.vdd, args.temp, seed, data,
                           args.forced))
    if not data.exists():
        return seed, None
    result = levels(args.vdd, data)
    data.unlink()
    return seed, result


def report_levels(label, results):
    done = np.array([r[0] for _, r in results if r])
    dec = np.array([r[1] for _, r in results if r])
    lag = dec - done
    late = [seed for seed, r in results if r and not r[1] - r[0] < 0.005]
    missing = [s for s, r in results if not r]
    print(f"{label}: OH at DONE {done.min():.3f} to {done.max():.3f} V, at DEC {np.nanmin(dec):.3f} to"
          f" {np.nanmax(dec):.3f} V; DEC later than DONE by over 5 mV of OH in {len(late)} samples {late};"
          f" largest lag {np.nanmax(lag) * 1e3:.1f} mV; no data {missing}")
    return 1 if late or missing else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default=str(ROOT / "cells" / "hw_comp.spice"))
    parser.add_argument("--process", default="tt", choices=sorted(RESCAP))
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=70)
    parser.add_argument("--quiet", type=int, default=1)
    parser.add_argument("--seeds", default="1-50")
    parser.add_argument("--levels", action="store_true", help="OH's set level instead of decisions")
    parser.add_argument("--forced", action="store_true", help="with --levels, DONE driven high")
    parser.add_argument("-j", type=int, default=3)
    parser.add_argument("--out", default=str(ROOT / "build" / "latch"))
    args = parser.parse_args(argv)
    first, last = (int(x) for x in args.seeds.split("-"))
    seeds = range(first, last + 1)

    if args.levels:
        with ThreadPoolExecutor(args.j) as pool:
            results = list(pool.map(lambda s: one_level(args, s), seeds))
        label = f"{args.process} {args.vdd} V {args.temp} C seeds {args.seeds}"
        if args.forced:
            dec = np.array([r[1] for _, r in results if r])
            missing = [s for s, r in results if not r]
            print(f"{label}, DONE driven: DEC follows at OH {dec.min():.3f} to {dec.max():.3f} V, mean"
                  f" {dec.mean():.3f} V, sigma {dec.std() * 1e3:.1f} mV; no data {missing}")
            return 1 if missing else 0
        return report_levels(label, results)

    with ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(lambda s: one(args, s), seeds))

    failed, crashed, unresolved, low_winner = [], [], 0, []
    for seed, rows in results:
        if rows is None:
            crashed.append(seed)
            continue
        if not all(r["took"] for r in rows[1:]):
            failed.append(seed)
        unresolved += sum(not r["resolved"] for r in rows)
        low_winner.append(min(max(r["oh"], r["ol"]) for r in rows))
    label = f"{args.process} {args.vdd} V {args.temp} C quiet={args.quiet} seeds {args.seeds}"
    print(f"{label}: latch missed the pair in {len(failed)} of {len(seeds) - len(crashed)} samples"
          f" {failed}; crashed {crashed}; unresolved decisions {unresolved};"
          f" lowest winning output {min(low_winner) if low_winner else float('nan'):.3f} V")
    return 1 if failed or crashed else 0


if __name__ == "__main__":
    sys.exit(main())
