import argparse
import math
import re
import statistics
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))

from runread import Run, RunError, number, printed  # noqa: E402

# static.toml includes signoff/humwell.toml, so it holds every row the sheet shows
CONFIG = HERE / "static.toml"
SHEET = ROOT / "doc" / "datasheet.md"
GDS = ROOT / "build" / "gds" / "hw_column.gds"
NOT_YET_RUN = "not yet run"
NO_VALUE = "no value"
CORNER_ORDER = ["tt", "ss", "ff", "snfp", "fnsp"]
WORKLOAD = 42435  # 0xA5C3

# ---- THE CHARACTERISTICS TABLE
# a group of rows gives one line, the worst of its rows, and names the row it came from
SIGNED_THRESHOLDS = {f"thresh_signed_{k}": f"threshold {k}" for k in range(1, 17)}
SHARED = ("min", "max", "unit", "samples", "statistic", "corners", "at", "stretch")

# label, row or group of rows, conditions
CHARACTERISTICS = [
    ("Count errors over counts 0 to 16, fast mode", "count_errors", {"quiet": 0}),
    ("Count errors over counts 0 to 16, quiet mode", "count_errors", {"quiet": 1}),
    ("Bits read back wrong plus counts wrong, fast mode", "function", {}),
    ("Bits whose wells disagree with their value after power-on", "startup", {}),
    ("Unit capacitance as a share of C_COL", "unit_cap_share", {}),
    ("C_DACN / C_COL - 1", "dac_match", {}),
    ("Hold SNM, mean - 3 sigma", "hold_snm", {}),
    ("Hold SNM above a plain 6T cell", "snm_gain", {}),
    ("Write time, both values", "write_time", {}),
    ("Comparator noise at COL, quiet mode (estimate from .noise)", "comp_noise_quiet", {}),
    ("Comparator noise at COL, fast mode (estimate from .noise)", "comp_noise_fast", {}),
    ("Worst threshold error at COL, mean + 3 sigma of each sample's largest error, no trim", "threshold_error", {}),
    ("Worst threshold's error at COL, mean +-3 sigma of its signed error, no trim", SIGNED_THRESHOLDS, {}),
    ("Model thresholds against the transistors", "model_thresholds", {}),
    ("Model bench trials decided off the SAR's path", "model_path", {}),
    ("Wrong decisions at +-0.3 mV", "decide_errors", {}),
    ("Comparator energy a decision, fast mode", "decide_energy", {}),
    ("COL within 0.2 mV after the rows switch on", "plate_settle", {}),
    ("Storage nodes' excursion while computing", "func_excursion", {}),
    ("Lowest level of COL, DACN and every plate", "lowest_level", {}),
    ("Analog power, fast mode, 100 kS/s", "power_analog", {}),
    ("Array static power between conversions, 0xA5C3", "array_static", {"pattern": WORKLOAD}),
    ("Array static power between conversions, 0xFFFF", "array_static", {"pattern": 65535}),
    ("Routed logic's power with its lines, fast mode, 100 kS/s", "power_logic", {}),
    ("Failed checks of the logic bench around the model", "logic_bench", {}),
    ("Outputs unknown after reset", "logic_reset", {}),
    ("Routing and DRC violations of the routed logic", "flow_violations", {}),
    ("Worst slack at the slow corner, 5% derate", "slack_slow", {}),
    ("Worst slack at the fast corner, 5% derate", "slack_fast", {}),
    ("Count errors, quiet mode, VDDA 0.40 V", "count_errors_040", {}),
]

# what a bench simulates when its cells say nothing of a drawn block
BENCH_SOURCE = {"flow": "routed logic", "logic": "RTL and model"}


class SheetError(RuntimeError):
    """A run holds data that can't be used, or doc/datasheet.md's generated blocks are not
    where they should be."""


# ---- CONFIGURATION

def load_config(path=CONFIG):
    """Corners (name -> dict) and rows (name -> dict) of the configuration and its includes."""
    corners, rows = {}, {}
    pending = [Path(path)]
    while pending:
        part = pending.pop()
        try:
            data = tomllib.loads(part.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SheetError(f"{part}: {error}") from None
        include = data.get("include", [])
        pending += [ROOT / name for name in ([include] if isinstance(include, str) else include)]
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for row in data.get("spec", []):
            rows[row["name"]] = row
    if not corners:
        raise SheetError(f"{path}: no corners")
    rank = {name: i for i, name in enumerate(CORNER_ORDER)}
    return dict(sorted(corners.items(), key=lambda item: rank.get(item[0], len(rank)))), rows


def limit_text(row, corners=CORNER_ORDER):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    if row.get("corners") and set(row["corners"]) != set(corners):
        text += f" at {', '.join(row['corners'])}"
    return text + " (stretch)" if row.get("stretch") else text


# ---- PICKING FIGURES

def worst(values, row):
    """The worst of several values by the row's limits: the highest under a max, the lowest
    over a min, the one farthest from the middle of a band."""
    if not values:
        raise SheetError("no values to pick the worst from")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(values, key=lambda value: abs(value - middle))
    if high is not None:
        return max(values)
    if low is not None:
        return min(values)
    raise SheetError(f"row {row['name']} has no limit to say which value is worst")


def fmt(value):
    if value == 0:
        return "0"
    if float(value).is_integer() and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def amount(value):
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}"


def conditions_text(values):
    """What the values share beyond their corner: 'quiet 1, vdda 0.45; 3sigma of 25 samples'."""
    names = sorted({name for one in values for name in one.params})
    parts = []
    for name in names:
        seen = sorted({one.params[name] for one in values if name in one.params})
        if name == "pattern":
            shown = ", ".join(f"0x{int(value):04X}" for value in seen)
        else:
            shown = ", ".join(f"{value:g}" for value in seen)
        parts.append(f"{name} {shown}")
    text = ", ".join(parts)
    stats = sorted({one.statistic for one in values if one.statistic and not one.statistic.startswith("sample ")})
    samples = {one.statistic for one in values if one.statistic.startswith("sample ")}
    if samples:
        stats.append(f"each of {len(samples)} mismatch samples")
    if stats:
        text += ("; " if text else "") + "; ".join(stats)
    return text


def row_source(run, row_config):
    """Where a row's figure comes from, by what its bench's points simulated."""
    bench = row_config["figure"].split(".")[0]
    if bench in BENCH_SOURCE:
        return BENCH_SOURCE[bench]
    points = run.points(bench)
    if not points:
        raise SheetError(f"{run.label}: row {row_config['name']} has values but bench {bench} has no run "
                         f"folder, so the netlist of its figure is not known")
    sources = " and ".join(sorted({run.source(point) for point in points}))
    return f"model against {sources}" if bench == "model" else sources


def row_points(run, row_config, corner, conditions=None):
    """The points of a run where a row's bench ran for that row at a corner, within the conditions."""
    # signoff takes a row's mismatch samples at the typical corner unless the row names its corners
    corners = row_config.get("corners") or (["tt"] if row_config.get("samples") else None)
    if corners and corner not in corners:
        return []
    at = {name: value if isinstance(value, list) else [value] for name, value in row_config.get("at", {}).items()}
    at.update({name: [value] for name, value in (conditions or {}).items()})
    mismatch = bool(row_config.get("samples"))
    return [point for point in run.points(row_config["figure"].split(".")[0])
            if point.corner == corner and (point.sample is not None) == mismatch
            and all(name in point.params and any(math.isclose(point.params[name], value) for value in values)
                    for name, values in at.items())]


def characteristics(runs, corners, rows):
    """The table's lines, one a parameter, with each corner's worst value from the first run
    that has the row at that corner."""
    names = list(corners)
    lines = ["| Parameter | Conditions | " + " | ".join(names) + " | Limit | Unit | From | Run |",
             "|---|---|" + "---|" * len(names) + "---|---|---|---|"]
    for label, name, conditions in CHARACTERISTICS:
        group = name if isinstance(name, dict) else {name: None}
        missing = [one for one in group if one not in rows]
        if missing:
            raise SheetError(f"row {missing[0]} is not in the configuration")
        row = rows[next(iter(group))]
        # the line shows one limit and one bench's conditions, so a group's rows must share them
        if any(rows[one]["figure"].split(".")[0] != row["figure"].split(".")[0]
               or any(rows[one].get(key) != row.get(key) for key in SHARED) for one in group):
            raise SheetError(f"the rows of {label!r} differ in bench, limit or conditions")

        def values_at(run, corner):
            return [one for member in group for one in run.rows(member, **conditions) if one.corner == corner]

        cells, used, sources, shown, picked = [], [], [], [], []
        for corner in names:
            found = next(((run, here) for run in runs if (here := values_at(run, corner))), None)
            if found is None:
                # the bench ran there for this row and the row has no value: a failed run, not a missing one
                ran = any(row_points(run, row, corner, conditions) for run in runs)
                cells.append(NO_VALUE if ran else NOT_YET_RUN)
                continue
            run, values = found
            value = worst([one.value for one in values], row)
            cells.append((fmt(value), run.label))
            picked.append(next(one.row for one in values if one.value == value))
            shown += values
            if run not in used:
                used.append(run)
                sources.append(row_source(run, row))
        if len(used) > 1:
            cells = [cell if isinstance(cell, str) else f"{cell[0]} ({cell[1]})" for cell in cells]
        else:
            cells = [cell if isinstance(cell, str) else cell[0] for cell in cells]
        where = conditions_text(shown)
        if len(group) > 1 and picked:
            where += ("; " if where else "") + "worst at " + ", ".join(group[one] for one in dict.fromkeys(picked))
        lines.append(f"| {label} | {where} | " + " | ".join(cells)
                     + f" | {limit_text(row, names)} | {row.get('unit', '')} | {', '.join(dict.fromkeys(sources))} "
                     f"| {', '.join(run.label for run in used)} |")
    return lines


def first_points(runs, bench, nominal=True):
    """The points of a bench in the first run that ran it, or (None, []). Mismatch samples are
    left out unless nominal is False."""
    for run in runs:
        points = [point for point in run.points(bench) if not nominal or point.sample is None]
        if points:
            return run, points
    return None, []


def corner_points(runs, bench):
    """Each corner's nominal points of a bench from the first run that ran it there, as
    (run, point) pairs in corner order."""
    taken, pairs = set(), []
    for run in runs:
        here = [point for point in run.points(bench) if point.sample is None and point.corner not in taken]
        pairs += [(run, point) for point in here]
        taken |= {point.corner for point in here}
    rank = {name: i for i, name in enumerate(CORNER_ORDER)}
    return sorted(pairs, key=lambda pair: rank.get(pair[1].corner, len(rank)))


def labels(pairs):
    return ", ".join(dict.fromkeys(run.label for run, _ in pairs))


# ---- POWER

def power_split(runs):
    """The split at the typical corner in fast mode. Parts that no run holds are None."""
    split = dict.fromkeys(["run", "source", "comparator_uw", "vdda_uw", "lines_uw", "analog_uw",
                           "static_run", "static_source", "static_uw", "logic_run", "logic_uw", "goal_run", "goal_uw"])
    here = [pair for pair in corner_points(runs, "power") if pair[1].corner == "tt" and pair[1].params.get("quiet", 0) == 0]
    if here:
        if len(here) != 1:
            raise SheetError(f"{here[0][0].label}: power ran {len(here)} times at tt in fast mode, expected once")
        run, point = here[0]
        if run.figure(point, "count_errors") != 0:
            raise SheetError(f"{run.label}: the power workload converted wrong, so its power does not count")
        analog = run.figure(point, "analog_uw")
        vdda = run.figure(point, "array_uw")
        if not 0 < vdda <= analog:
            raise SheetError(f"{run.label}: array_uw {vdda} is not within analog_uw {analog}")
        split.update(run=run, analog_uw=analog, vdda_uw=vdda, comparator_uw=analog - vdda,
                     lines_uw=run.figure(point, "lines_uw"), source=run.source(point))

    here = [pair for pair in corner_points(runs, "static") if pair[1].corner == "tt" and pair[1].params.get("pattern") == WORKLOAD]
    if here:
        run, point = here[0]
        split.update(static_uw=run.figure(point, "static_nw") / 1000, static_run=run, static_source=run.source(point))
        if split["vdda_uw"] is not None and split["static_uw"] > split["vdda_uw"]:
            raise SheetError(f"{run.label}: the array's static power {split['static_uw']:.4f} uW is above the "
                             f"whole VDDA power {split['vdda_uw']:.4f} uW of the power bench")

    # the flow times and powers the routed logic once, under the typical corner's name
    here = [pair for pair in corner_points(runs, "flow") if pair[1].corner == "tt"]
    if here:
        run, point = here[0]
        split.update(logic_uw=run.figure(point, "power_uw"), logic_run=run)

    for run in runs:
        if "total_power_uw" in run.figures:
            split.update(goal_uw=number(run.figures["total_power_uw"], f"{run.label}: total_power_uw"), goal_run=run)
            break
    return split


def runs_text(*runs):
    return ", ".join(dict.fromkeys(run.label for run in runs if run is not None))


def power_lines(split):
    def cell(value):
        return NOT_YET_RUN if value is None else f"{value:.4f}"

    def label(run):
        return run.label if run is not None else ""

    dynamic = None
    if split["vdda_uw"] is not None and split["static_uw"] is not None:
        dynamic = split["vdda_uw"] - split["static_uw"]
    sources, runs = "", ""
    if dynamic is not None:
        sources = ", ".join(dict.fromkeys(one for one in (split["source"], split["static_source"]) if one))
        runs = runs_text(split["run"], split["static_run"])
    lines = ["| Part | Supply | Power (uW) | From | Run |", "|---|---|---|---|---|",
             f"| Comparator | VDD | {cell(split['comparator_uw'])} | {split['source'] or ''} | {label(split['run'])} |",
             f"| Plates, DAC and offset drivers, resets | VDDA | {cell(dynamic)} | {sources} "
             f"| {runs} |",
             f"| Array static | VDDA | {cell(split['static_uw'])} | {split['static_source'] or ''} "
             f"| {label(split['static_run'])} |",
             f"| Routed logic with its gate lines | VDD | {cell(split['logic_uw'])} | routed logic "
             f"| {label(split['logic_run'])} |"]
    if split["analog_uw"] is not None and split["logic_uw"] is not None:
        total = f"{split['analog_uw'] + split['logic_uw']:.4f}"
    elif split["analog_uw"] is not None:
        total = f"{NOT_YET_RUN} (analog alone {split['analog_uw']:.4f})"
    else:
        total = NOT_YET_RUN
    lines.append(f"| Total (limit 1 uW) | | {total} | | {runs_text(split['run'], split['logic_run'])} |")
    lines.append(f"| Interface cells driving the gate lines (cross-check, not in the total) | VDD "
                 f"| {cell(split['lines_uw'])} | kit cells on transistors | {label(split['run'])} |")
    if split["goal_uw"] is not None:
        lines += ["", f"signoff's goal figure total_power_uw (spec.power_analog + spec.power_logic, at most 1 uW) "
                      f"is {split['goal_uw']:.4f} uW in run {split['goal_run'].label}."]
    return lines


def static_lines(runs, corners):
    pairs = corner_points(runs, "static")
    if not pairs:
        return [f"Array static power by block: {NOT_YET_RUN} (bench static)."]
    lines = ["| Corner | Weights | Column (nW) | Write driver (nW) | DAC (nW) | Sum (nW) | Bits flipped | Run |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for run, point in sorted(((run, point) for run, point in pairs if point.corner == corner),
                                 key=lambda pair: pair[1].params.get("pattern", 0)):
            pattern = point.params.get("pattern")
            if pattern is None:
                raise SheetError(f"{point.folder}: the static point names no pattern")
            figures = [run.figure(point, name) for name in ("column_nw", "wdrv_nw", "dac_nw", "static_nw", "flipped")]
            lines.append(f"| {corner} | 0x{int(pattern):04X} | " + " | ".join(fmt(value) for value in figures)
                         + f" | {run.label} |")
    return lines


# ---- SUBSTRATE ESTIMATE
BETAS = ["beta_1", "beta_10", "beta_100", "beta_1000"]  # at 1 nA to 1 uA of emitter current


def substrate_lines(runs, corners):
    """The substrate current's range at each corner where both the static and the pnp bench ran:
    the column's static current bounds the junction current, times the PNP's gain."""
    statics, gains = corner_points(runs, "static"), corner_points(runs, "pnp")
    if not statics or not gains:
        return [f"Substrate current estimate: {NOT_YET_RUN} (benches static and pnp)."]
    lines = ["| Corner | Column static current, 0xA5C3 (nA) | PNP gain, 1 nA to 1 uA | Substrate current, "
             "emitter view (nA) | Substrate current, base view (nA) | Runs |", "|---|---|---|---|---|---|"]
    for corner in corners:
        here = [pair for pair in statics if pair[1].corner == corner and pair[1].params.get("pattern") == WORKLOAD]
        gain = [pair for pair in gains if pair[1].corner == corner]
        if not here or not gain:
            lines.append(f"| {corner} | {NOT_YET_RUN} | | | | |")
            continue
        current = here[0][0].figure(here[0][1], "column_na")
        betas = [gain[0][0].figure(gain[0][1], name) for name in BETAS]
        if current < 0 or min(betas) <= 0:
            raise SheetError(f"{corner}: a negative static current or PNP gain ({current} nA, {betas})")
        beta = max(betas)
        lines.append(f"| {corner} | {amount(current)} | {min(betas):.1f} to {beta:.1f} | at most {amount(current)} "
                     f"| at most {amount(current * beta)} | {labels(here[:1] + gain[:1])} |")
    return lines


# ---- READOUT TIMING, NOISE

def decide_lines(runs, corners):
    pairs = corner_points(runs, "decide")
    if not pairs:
        return [f"DEC settling and kick difference: {NOT_YET_RUN} (bench decide)."]
    lines = ["| Corner | Mode | DEC settled after CLKC falls (ns) | Worst kick difference COL - DACN (mV) | Run |",
             "|---|---|---|---|---|"]
    for corner in corners:
        for quiet, mode in ((0, "fast"), (1, "quiet")):
            here = [pair for pair in pairs if pair[1].corner == corner and pair[1].params.get("quiet", 0) == quiet]
            if not here:
                continue
            settle = [run.figure(point, "t_dec_ns") for run, point in here]
            kicks = [run.figure(point, "kick_diff_max_mv") for run, point in here]
            lines.append(f"| {corner} | {mode} | {max(settle):.0f} | {max(kicks, key=abs):.3f} | {labels(here)} |")
    return lines


def noise_lines(runs, corners):
    pairs = corner_points(runs, "cnoise")
    if not pairs:
        return [f"Comparator noise by part: {NOT_YET_RUN} (bench cnoise)."]
    lines = ["| Corner | Mode | Noise at COL (mV rms) | Window part, low and high common mode (mV) "
             "| Held on the gates (mV) | Held gate's gain, low and high | Run |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        for run, point in sorted(((run, point) for run, point in pairs if point.corner == corner),
                                 key=lambda pair: pair[1].params.get("quiet", 0)):
            found = {name: run.figure(point, name) for name in
                     ("noise_mv", "window_lo_mv", "window_hi_mv", "held_lo_mv", "held_hi_mv", "held_gain_lo", "held_gain_hi")}
            mode = "quiet" if point.params.get("quiet", 0) else "fast"
            lines.append(f"| {corner} | {mode} | {found['noise_mv']:.3f} | {found['window_lo_mv']:.3f}, "
                         f"{found['window_hi_mv']:.3f} | {max(found['held_lo_mv'], found['held_hi_mv']):.3f} | "
                         f"{found['held_gain_lo']:.3f}, {found['held_gain_hi']:.3f} | {run.label} |")
    return lines


# ---- MODEL, LOGIC AND FLOW

def model_lines(runs, corners):
    pairs = corner_points(runs, "model")
    if not pairs:
        return [f"Model thresholds against the transistors: {NOT_YET_RUN} (bench model)."]
    lines = ["| Corner | Mode | Worst difference (mV) | At threshold | Differences, lowest to highest (mV) "
             "| Trials off the SAR's path | Unit share of C_COL, 16 units (%) | Comparator trip (uV) "
             "| Kick after a 1, after a 0 (uV) | Transistors | Run |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    worst_seen = None
    for corner in corners:
        for run, point in sorted(((run, point) for run, point in pairs if point.corner == corner),
                                 key=lambda pair: pair[1].params.get("quiet", 0)):
            diffs = [run.figure(point, f"diff{k}_mv") for k in range(1, 17)]
            found = {name: run.figure(point, name) for name in
                     ("worst_diff_mv", "worst_k", "path_errors", "share_pct", "vos_uv", "kick_hi_uv", "kick_lo_uv")}
            mode = "quiet" if point.params.get("quiet", 0) else "fast"
            if worst_seen is None or abs(found["worst_diff_mv"]) > abs(worst_seen[0]):
                worst_seen = (found["worst_diff_mv"], corner, mode, found["worst_k"], run.label)
            lines.append(f"| {corner} | {mode} | {found['worst_diff_mv']:.3f} | {fmt(found['worst_k'])} "
                         f"| {min(diffs):+.3f} to {max(diffs):+.3f} | {fmt(found['path_errors'])} "
                         f"| {found['share_pct']:.2f} | {found['vos_uv']:.0f} | {found['kick_hi_uv']:.0f}, "
                         f"{found['kick_lo_uv']:.0f} | {run.source(point)} | {run.label} |")
    value, corner, mode, k, label = worst_seen
    return [f"The worst difference of the {len(lines) - 2} rows below is {abs(value):.3f} mV, at {corner} in {mode} "
            f"mode, threshold {fmt(k)} (run {label}), against the limit of 3 mV.", ""] + lines


# bench, printed name, what it is
LOGIC = [
    ("logic", "conversions", "Conversions checked against popcount(x & w)"),
    ("logic", "quiet_conversions", "of which in quiet mode"),
    ("logic", "writes", "Writes, each read back"),
    ("logic", "resets", "Resets in conversions, writes and the power-on write"),
    ("logic", "failures", "Failed checks"),
    ("logic", "unknown_outputs", "Outputs unknown after reset"),
    ("flow", "violations", "Routing, antenna, slew and capacitance violations of the routed logic"),
    ("flow", "slack_slow_ns", "Worst slack at the slow Liberty corner, 5% derate (ns)"),
    ("flow", "slack_fast_ns", "Worst slack at the fast Liberty corner, 5% derate (ns)"),
    ("flow", "power_uw", "Routed logic's power with its lines, workload, 100 kS/s (uW)"),
]


def logic_lines(runs):
    """The logic bench's and the flow's figures. Neither simulates a process corner, so each
    ran once, under the typical corner's name."""
    found = {bench: [pair for pair in corner_points(runs, bench) if pair[1].corner == "tt"] for bench in ("logic", "flow")}
    if not any(found.values()):
        return [f"Logic bench and flow figures: {NOT_YET_RUN} (benches logic and flow)."]
    lines = ["| Figure | Value | Bench | Run |", "|---|---|---|---|"]
    for bench, name, what in LOGIC:
        if not found[bench]:
            lines.append(f"| {what} | {NOT_YET_RUN} | {bench} | |")
            continue
        run, point = found[bench][0]
        lines.append(f"| {what} | {fmt(run.figure(point, name))} | {bench} | {run.label} |")
    return lines


# ---- LOGIC TIMING
# name printed by timing_tb.sv, what it is, unit
TIMING = [
    ("conv_period_cycles", "Conversion period with start held high", "cycles"),
    ("conv_done_edge", "done rises", "edge"),
    ("conv_done_cycles", "done high", "cycles"),
    ("conv_ready_edge", "ready high again", "edge"),
    ("conv_trials", "Comparator clocks in a conversion of count 11", ""),
    ("conv16_trials", "Comparator clocks in a conversion of count 16", ""),
    ("conv_rst_fall_edge", "RST falls", "edge"),
    ("conv_xb_fall_half", "XB falls on the active rows", "half cycles"),
    ("conv_xr_rise_half", "X rises on the active rows", "half cycles"),
    ("conv_ofsn_fall_half", "OFSN falls", "half cycles"),
    ("conv_xr_fall_half", "X falls", "half cycles"),
    ("conv_xb_rise_half", "XB rises", "half cycles"),
    ("conv_gn_back_half", "Every GN line back high", "half cycles"),
    ("conv_rst_rise_half", "RST rises", "half cycles"),
    ("same_edge", "Rows whose X and XB moved at the same instant", ""),
    ("write_wen_edge", "Write: WEN rises", "edge"),
    ("write_wl_edge", "Write: the word line rises", "edge"),
    ("write_wl_cycles", "Write: word line high", "cycles"),
    ("write_wen_lead_cycles", "Write: WEN ahead of the word line", "cycles"),
    ("write_wen_trail_cycles", "Write: WEN after the word line", "cycles"),
    ("write_ready_edge", "Write: ready high again", "edge"),
    ("write_wait_cycles", "A write requested during a conversion is accepted after", "cycles"),
    ("powerup_wen_cycles", "Power-on write: WEN high", "cycles"),
    ("powerup_wl_cycles", "Power-on write: all 16 word lines high", "cycles"),
    ("powerup_wen_lead_cycles", "Power-on write: WEN ahead of the word lines", "cycles"),
    ("powerup_ready_edge", "Power-on: ready high, counted from the first edge after rst_n is released (edge 1)", "edge"),
]


def timing_figures(iverilog="iverilog", vvp="vvp"):
    """Runs timing_tb.sv on rtl/hw_sar.sv in Icarus and returns what it printed."""
    sources = [str(HERE / "timing_tb.sv"), str(ROOT / "rtl" / "hw_sar.sv")]
    with tempfile.TemporaryDirectory() as folder:
        binary = Path(folder) / "timing_tb.vvp"
        for command in ([iverilog, "-g2012", "-s", "timing_tb", "-o", str(binary)] + sources,
                        [vvp, "-n", str(binary)]):
            try:
                result = subprocess.run(command, capture_output=True, text=True, timeout=300)
            except (OSError, subprocess.TimeoutExpired) as error:
                raise SheetError(f"timing bench: {command[0]} could not run ({error})") from None
            if result.returncode != 0:
                raise SheetError(f"timing bench: {' '.join(command[:2])} failed:\n{result.stdout}{result.stderr}")
    return parse_timing(result.stdout)


def parse_timing(text):
    try:
        found = printed(text, "timing bench")
    except RunError as error:
        raise SheetError(str(error)) from None
    missing = [name for name, _, _ in TIMING if name not in found]
    if missing:
        raise SheetError(f"timing bench: {', '.join(missing)} not printed")
    twice = [name for name, values in found.items() if len(values) > 1]
    if twice:
        raise SheetError(f"timing bench: {', '.join(twice)} printed more than once")
    values = {name: found[name][0] for name, _, _ in TIMING}
    if any(value < 0 for value in values.values()):
        raise SheetError("timing bench: an event was never seen (negative time)")
    return values


def timing_lines(values, commit):
    lines = ["| Event | Measured | Unit |", "|---|---|---|"]
    for name, what, unit in TIMING:
        lines.append(f"| {what} | {fmt(values[name])} | {unit} |")
    lines += ["", f"Measured by doc/datasheet/timing_tb.sv on rtl/hw_sar.sv in Icarus, commit {commit or 'unknown'}. "
              "Edges are rising clock edges counted from the edge that accepts the request (edge 0), and half "
              "cycles count every clock edge from that one."]
    return lines


# ---- DATA FOR THE PLOTS

def transfer_data(runs):
    """func's points: (corner, quiet, vdda, count errors) each. A point with no count error
    converted every count n of 0..16 to n."""
    pairs = corner_points(runs, "func")
    if not pairs:
        return None
    found = [(point.corner, int(point.params.get("quiet", 0)), point.params.get("vdda"),
              int(run.figure(point, "count_errors"))) for run, point in pairs]
    return list(dict.fromkeys(run for run, _ in pairs)), found


def threshold_data(runs):
    """thresh's signed threshold errors (mV), 16 a sample, over every sample of the first run
    that ran it, and where they were taken."""
    run, points = first_points(runs, "thresh", nominal=False)
    if run is None:
        return None
    errors, samples, where = [], [], set()
    for point in points:
        errors.append([run.figure(point, f"e{k}_mv") for k in range(1, 17)])
        samples.append(point.sample)
        where.add((point.corner, tuple(sorted(point.params.items()))))
    if len(where) != 1:
        raise SheetError(f"{run.label}: thresh ran at several conditions {sorted(where)}, expected one")
    corner, params = where.pop()
    return run, corner, dict(params), samples, errors


def butterfly_data(runs):
    """The snm ramps of the nominal point (no mismatch), at tt where it ran."""
    run, nominal = first_points(runs, "snm")
    if run is None:
        return None
    rank = {name: i for i, name in enumerate(CORNER_ORDER)}
    point = min(nominal, key=lambda one: rank.get(one.corner, len(rank)))
    import numpy as np
    ramps = {}
    for name in ("snm_bit", "snm_6t"):
        path = point.folder / f"{name}.txt"
        if not path.exists():
            raise SheetError(f"{path}: no such file")
        try:
            data = np.loadtxt(path, skiprows=1)
        except ValueError as error:
            raise SheetError(f"{path}: {error}") from None
        if data.ndim != 2 or data.shape[1] != 4 or len(data) < 10 or not np.all(np.isfinite(data)):
            raise SheetError(f"{path}: not a ramp of time, vn, q, qb")
        ramps[name] = data
    return run, point.corner, point.params.get("vdda"), ramps, run.figure(point, "hold_mv"), run.figure(point, "plain_mv")


# ---- THE PAGE

def runs_lines(runs, commit):
    lines = ["| Run | Folder | Kind | Corners | Benches | How it was made |", "|---|---|---|---|---|---|"]
    for run in runs:
        kind, benches, corners = run.describe()
        lines.append(f"| {run.label} | {run.folder.name} | {kind} | {', '.join(corners)} | {', '.join(benches)} "
                     f"| {run.note} |")
    if commit:
        lines += ["", f"Tables and plots made by doc/datasheet/make_datasheet.py on commit {commit}."]
    return lines


def fill(text, name, lines):
    begin = f"<!-- datasheet:{name} -->"
    end = f"<!-- end datasheet:{name} -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise SheetError(f"the datasheet needs one pair of markers for {name}")
    block = begin + "\n" + "\n".join(lines) + "\n" + end
    return re.sub(re.escape(begin) + ".*?" + re.escape(end), lambda _: block, text, flags=re.S)


def threshold_summary(data):
    if data is None:
        return [f"Signed threshold errors: {NOT_YET_RUN} (bench thresh)."]
    run, corner, params, samples, errors = data
    flat = [value for row in errors for value in row]
    mean = statistics.fmean(flat)
    sigma = statistics.stdev(flat) if len(flat) > 1 else math.nan
    shown = ", ".join(f"{name} {value:g}" for name, value in sorted(params.items()))
    return [f"{len(flat)} signed thresholds from {len(samples)} mismatch samples at {corner} ({shown}), "
            f"run {run.title()}: mean {mean:+.3f} mV, standard deviation {sigma:.3f} mV, "
            f"lowest {min(flat):+.3f} mV, highest {max(flat):+.3f} mV."]


# name: title, what it needs
PLOTS = {
    "transfer": ("Count transfer in both modes", "bench func"),
    "threshold_hist": ("Threshold-error histogram", "bench thresh"),
    "butterfly": ("Hold butterfly against the plain 6T", "bench snm without mismatch"),
    "power_split": ("Power split", "bench power at tt in fast mode"),
    "layout": ("Layout of hw_column", "build/gds/hw_column.gds, which make build draws"),
}


def plot_block(name, caption):
    if caption is None:
        path = HERE / f"{name}.png"
        if path.exists():
            path.unlink()
        return [f"{PLOTS[name][0]}: {NOT_YET_RUN} (needs {PLOTS[name][1]})."]
    if "doc/datasheet/plots.py" not in caption:
        caption += " Drawn by doc/datasheet/plots.py."
    return [f"![{PLOTS[name][0]}](datasheet/{name}.png)", "", caption]


def build(runs, commit="", plots=True, timing=True, sheet=SHEET):
    corners, rows = load_config()
    text = sheet.read_text()
    text = fill(text, "runs", runs_lines(runs, commit))
    text = fill(text, "characteristics", characteristics(runs, corners, rows))
    split = power_split(runs)
    text = fill(text, "power", power_lines(split))
    text = fill(text, "static", static_lines(runs, corners))
    text = fill(text, "substrate", substrate_lines(runs, corners))
    text = fill(text, "decide", decide_lines(runs, corners))
    text = fill(text, "noise", noise_lines(runs, corners))
    text = fill(text, "model", model_lines(runs, corners))
    text = fill(text, "logic", logic_lines(runs))
    if timing:
        text = fill(text, "timing", timing_lines(timing_figures(), commit))
    transfer = transfer_data(runs)
    thresholds = threshold_data(runs)
    butterfly = butterfly_data(runs)
    text = fill(text, "thresholds", threshold_summary(thresholds))
    if plots:
        import plots as drawing
        captions = {
            "transfer": transfer and drawing.transfer(HERE / "transfer.png", *transfer),
            "threshold_hist": thresholds and drawing.threshold_histogram(HERE / "threshold_hist.png", *thresholds),
            "butterfly": butterfly and drawing.butterfly(HERE / "butterfly.png", *butterfly),
            "power_split": drawing.power_split(HERE / "power_split.png", split) if split["run"] else None,
            "layout": drawing.layout(HERE / "layout.png", GDS, commit) if GDS.exists() else None,
        }
        for name, caption in captions.items():
            text = fill(text, f"plot:{name}", plot_block(name, caption))
    sheet.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fill doc/datasheet.md's tables and plots from sign-off run folders.")
    parser.add_argument("runs", nargs="+", help="run folders, each with a note.txt naming its commit; the first "
                                                "that holds a figure gives it")
    parser.add_argument("--note", action="append", default=[], metavar="FOLDER=TEXT",
                        help="how a run folder without a note.txt was made, with its commit")
    parser.add_argument("--commit", default="", help="the commit the tables are made on")
    parser.add_argument("--no-plots", action="store_true", help="fill the tables only")
    args = parser.parse_args(argv)
    try:
        notes = {}
        for given in args.note:
            folder, equals, text = given.partition("=")
            if not equals or not folder or not text.strip():
                raise SheetError(f"--note {given!r} is not FOLDER=TEXT")
            notes[Path(folder).resolve()] = text
        unknown = set(notes) - {Path(folder).resolve() for folder in args.runs}
        if unknown:
            raise SheetError(f"--note names {', '.join(sorted(map(str, unknown)))}, which is not among the run folders")
        corners, _ = load_config()
        runs = [Run(folder, corners, f"R{i}", notes.get(Path(folder).resolve()))
                for i, folder in enumerate(args.runs, start=1)]
        build(runs, args.commit, not args.no_plots)
    except (RunError, SheetError) as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
