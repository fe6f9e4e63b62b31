import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet_run"
TIMING = ROOT / "tests" / "cases" / "datasheet_timing" / "known.log"
sys.path.insert(0, str(ROOT / "doc" / "datasheet"))
spec = importlib.util.spec_from_file_location("make_datasheet", ROOT / "doc" / "datasheet" / "make_datasheet.py")
sheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sheet)
runread = sys.modules["runread"]

CORNERS = ["tt", "ss", "ff", "snfp", "fnsp"]
MARKERS = ["runs", "characteristics", "power", "static", "substrate", "decide", "noise", "model", "logic", "thresholds",
           "timing"]
# benches, and the rows that read them, that a copy of the case may lose
LATER = ("model", "logic", "flow")
LATER_ROWS = ("model_thresholds,", "model_path,", "logic_bench,", "logic_reset,", "flow_violations,", "slack_slow,",
              "slack_fast,", "power_logic,")


def template(tmp_path, leave_out=None):
    path = tmp_path / "datasheet.md"
    path.write_text("\n".join(f"<!-- datasheet:{name} -->\n<!-- end datasheet:{name} -->"
                              for name in MARKERS if name != leave_out) + "\n")
    return path


def copy_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def drop_later_benches(folder):
    for bench in LATER:
        shutil.rmtree(folder / "spec" / bench)
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.open() if not line.startswith(LATER_ROWS)))


def load(folder, label="R1"):
    return runread.Run(folder, CORNERS, label)


def cells_of(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def table_row(lines, label):
    found = [line for line in lines if line.startswith(f"| {label} |")]
    assert len(found) == 1, label
    return dict(zip(cells_of(lines[0]), cells_of(found[0])))


@pytest.fixture
def run(tmp_path):
    return load(copy_case(tmp_path))


@pytest.fixture
def config():
    return sheet.load_config()


# ---- KNOWN ANSWERS

def test_known_run_gives_known_cells(run, config):
    lines = sheet.characteristics([run], *config)
    fast = table_row(lines, "Count errors over counts 0 to 16, fast mode")
    assert (fast["tt"], fast["ss"], fast["ff"]) == ("0", "2", sheet.NOT_YET_RUN)
    assert fast["From"] == "extracted hw_column"
    assert fast["Run"] == "R1"
    snm = table_row(lines, "Hold SNM, mean - 3 sigma")
    assert (snm["tt"], snm["ss"]) == ("185.7", "172.7")
    assert snm["From"] == "schematic"
    assert snm["Limit"] == "at least 60"
    assert "3sigma of 30 samples" in snm["Conditions"]
    threshold = table_row(lines, "Worst threshold error at COL, mean + 3 sigma of each sample's largest error, no trim")
    assert threshold["tt"] == "3.89"
    signed = table_row(lines, "Worst threshold's error at COL, mean +-3 sigma of its signed error, no trim")
    assert (signed["tt"], signed["ss"]) == ("-4.27", sheet.NOT_YET_RUN)
    assert signed["Conditions"] == "quiet 1, temp 70, vdda 0.45; 3sigma of 2 samples; worst at threshold 2"
    assert signed["Limit"] == "at least -6, at most 6"
    decide = table_row(lines, "Wrong decisions at +-0.3 mV")
    assert decide["tt"] == "1"
    assert "0xA5C3, 0xFFFE" in decide["Conditions"]
    static = table_row(lines, "Array static power between conversions, 0xFFFF")
    assert static["tt"] == "45.01"
    assert static["Limit"] == "at most 70 (stretch)"


def test_run_names_its_commit(run):
    assert run.commit == "0123abc"
    assert run.title() == "R1 (run, commit 0123abc)"


def test_note_from_the_command_line(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "note.txt").unlink()
    run = runread.Run(folder, CORNERS, "R1", "signoff run signoff/humwell.toml in CI, commit 4567def")
    assert run.commit == "4567def"
    with pytest.raises(runread.RunError, match="names no commit"):
        runread.Run(folder, CORNERS, "R1", "signoff run in CI")
    (folder / "note.txt").write_text("commit 0123abc\n")
    with pytest.raises(runread.RunError, match="give one"):
        runread.Run(folder, CORNERS, "R1", "commit 4567def")


def test_main_takes_a_note_for_a_folder(tmp_path, monkeypatch):
    folder = copy_case(tmp_path)
    (folder / "note.txt").unlink()
    seen = {}
    monkeypatch.setattr(sheet, "build", lambda runs, *args: seen.update(runs=runs))
    assert sheet.main([str(folder), "--note", f"{folder}=signoff run in CI, commit 4567def", "--no-plots"]) == 0
    assert seen["runs"][0].commit == "4567def"
    assert sheet.main([str(folder), "--note", f"{tmp_path / 'other'}=commit 4567def"]) == 1
    assert sheet.main([str(folder), "--note", "commit 4567def"]) == 1
    assert sheet.main([str(folder)]) == 1


def test_note_without_commit_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "note.txt").write_text("made by hand\n")
    with pytest.raises(runread.RunError, match="names no commit"):
        load(folder)
    (folder / "note.txt").unlink()
    with pytest.raises(runread.RunError, match="note.txt"):
        load(folder)


def test_a_later_run_fills_corners_the_first_lacks(tmp_path, config):
    first = load(copy_case(tmp_path / "a"), "R1")
    second_folder = copy_case(tmp_path / "b")
    values = second_folder / "spec" / "values.csv"
    values.write_text(values.read_text() + "count_errors,ff quiet=0,0,,schematic\n"
                                           "count_errors,tt quiet=0,7,,schematic\n")
    second = load(second_folder, "R2")
    fast = table_row(sheet.characteristics([first, second], *config), "Count errors over counts 0 to 16, fast mode")
    assert (fast["tt"], fast["ff"]) == ("0 (R1)", "0 (R2)")
    assert fast["Run"] == "R1, R2"


def test_tables_take_each_corner_from_the_first_run_that_has_it(tmp_path):
    first = load(copy_case(tmp_path / "a"), "R1")
    folder = copy_case(tmp_path / "b")
    cnoise = folder / "spec" / "cnoise"
    (cnoise / "tt_quiet_0").rename(cnoise / "ss_quiet_0")
    shutil.rmtree(cnoise / "tt_quiet_1")
    log = cnoise / "ss_quiet_0" / "post.log"
    log.write_text(log.read_text().replace("noise_mv = 0.20", "noise_mv = 0.25"))
    second = load(folder, "R2")
    rows = [cells_of(line) for line in sheet.noise_lines([first, second], CORNERS)[2:]]
    assert [(row[0], row[1], row[2], row[-1]) for row in rows] == [
        ("tt", "fast", "0.200", "R1"), ("tt", "quiet", "0.210", "R1"), ("ss", "fast", "0.250", "R2")]


def test_power_split(run):
    split = sheet.power_split([run])
    assert split["comparator_uw"] == pytest.approx(0.15)
    assert split["vdda_uw"] == pytest.approx(0.10)
    assert split["static_uw"] == pytest.approx(0.030012)
    assert split["lines_uw"] == pytest.approx(0.20)
    assert split["logic_uw"] == pytest.approx(0.979)
    lines = sheet.power_lines(split)
    parts = {cells_of(line)[0]: cells_of(line)[2] for line in lines[2:]}
    assert parts["Plates, DAC and offset drivers, resets"] == "0.0700"
    assert parts["Array static"] == "0.0300"
    assert parts["Routed logic with its gate lines"] == "0.9790"
    assert parts["Total (limit 1 uW)"] == "1.2290"
    assert table_row(lines, "Total (limit 1 uW)")["Run"] == "R1"


def test_power_split_without_the_flow(tmp_path):
    folder = copy_case(tmp_path)
    drop_later_benches(folder)
    lines = sheet.power_lines(sheet.power_split([load(folder)]))
    parts = {cells_of(line)[0]: cells_of(line)[2] for line in lines[2:]}
    assert parts["Routed logic with its gate lines"] == sheet.NOT_YET_RUN
    assert parts["Total (limit 1 uW)"] == f"{sheet.NOT_YET_RUN} (analog alone 0.2500)"


def test_power_split_names_signoffs_goal(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "report.json").write_text('{"verdict": "OPEN", "figures": {"total_power_uw": 1.228}}')
    lines = sheet.power_lines(sheet.power_split([load(folder)]))
    assert lines[-1].startswith("signoff's goal figure total_power_uw") and "1.2280 uW in run R1" in lines[-1]


def test_model_rows_by_corner_and_mode(run, config):
    lines = sheet.model_lines([run], CORNERS)
    assert lines[0].startswith("The worst difference of the 2 rows below is 0.304 mV, at tt in fast mode, threshold 15 "
                               "(run R1)")
    lines = lines[2:]
    fast, quiet = cells_of(lines[2]), cells_of(lines[3])
    assert fast[:6] == ["tt", "fast", "0.304", "15", "-0.304 to +0.100", "0"]
    assert fast[-2:] == ["extracted hw_column", "R1"]
    assert quiet[:2] == ["tt", "quiet"] and quiet[5] == "1"
    row = table_row(sheet.characteristics([run], *config), "Model thresholds against the transistors")
    assert (row["tt"], row["ss"], row["From"]) == ("0.304", sheet.NOT_YET_RUN, "model against extracted hw_column")
    path = table_row(sheet.characteristics([run], *config), "Model bench trials decided off the SAR's path")
    assert path["tt"] == "1"


def test_logic_and_flow_figures(run, config):
    lines = sheet.logic_lines([run])
    assert table_row(lines, "Conversions checked against popcount(x & w)")["Value"] == "1101"
    assert table_row(lines, "Outputs unknown after reset")["Value"] == "0"
    assert table_row(lines, "Worst slack at the fast Liberty corner, 5% derate (ns)")["Value"] == "0.177"
    assert table_row(lines, "Routed logic's power with its lines, workload, 100 kS/s (uW)")["Bench"] == "flow"
    rows = sheet.characteristics([run], *config)
    assert table_row(rows, "Failed checks of the logic bench around the model")["From"] == "RTL and model"
    slack = table_row(rows, "Worst slack at the slow corner, 5% derate")
    assert (slack["tt"], slack["ss"], slack["From"]) == ("0.457", sheet.NOT_YET_RUN, "routed logic")


def test_logic_without_the_flow(tmp_path):
    folder = copy_case(tmp_path)
    shutil.rmtree(folder / "spec" / "flow")
    lines = sheet.logic_lines([load(folder)])
    assert table_row(lines, "Failed checks")["Value"] == "0"
    assert table_row(lines, "Worst slack at the slow Liberty corner, 5% derate (ns)")["Value"] == sheet.NOT_YET_RUN


def test_a_bench_that_ran_without_a_value_reads_no_value(tmp_path, config):
    folder = copy_case(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.open() if not line.startswith("model_thresholds,tt quiet=1")))
    row = table_row(sheet.characteristics([load(folder)], *config), "Model thresholds against the transistors")
    assert row["tt"] == "0.304"
    values.write_text("".join(line for line in values.open() if not line.startswith(("model_thresholds,", "slack_slow,"))))
    rows = sheet.characteristics([load(folder)], *config)
    assert table_row(rows, "Model thresholds against the transistors")["tt"] == sheet.NO_VALUE
    assert table_row(rows, "Worst slack at the slow corner, 5% derate")["tt"] == sheet.NO_VALUE
    # write ran at tt for another row, and write_time names only ss and snfp
    write = folder / "spec" / "write"
    shutil.copytree(write / "ss_temp_0_vdda_0.45", write / "tt_vdda_0.45")
    rows = sheet.characteristics([load(folder)], *config)
    assert table_row(rows, "Write time, both values")["tt"] == sheet.NOT_YET_RUN


def test_samples_of_a_row_without_corners_are_typical(tmp_path, config):
    folder = copy_case(tmp_path)
    thresh = folder / "spec" / "thresh"
    shutil.copytree(thresh / "tt_quiet_1_temp_70_vdda_0.45_sample_1", thresh / "ss_quiet_1_temp_70_vdda_0.45_sample_1")
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.open() if not line.startswith(("threshold_error,", "thresh_signed_"))))
    lines = sheet.characteristics([load(folder)], *config)
    row = table_row(lines, "Worst threshold error at COL, mean + 3 sigma of each sample's largest error, no trim")
    assert (row["tt"], row["ss"]) == (sheet.NO_VALUE, sheet.NOT_YET_RUN)
    signed = table_row(lines, "Worst threshold's error at COL, mean +-3 sigma of its signed error, no trim")
    assert (signed["tt"], signed["ss"]) == (sheet.NO_VALUE, sheet.NOT_YET_RUN)
    assert "worst at" not in signed["Conditions"]


def test_group_rows_must_share_bench_and_limit(run, config):
    corners, rows = config
    rows = dict(rows, thresh_signed_5=dict(rows["thresh_signed_5"], max=5))
    with pytest.raises(sheet.SheetError, match="differ in bench, limit or conditions"):
        sheet.characteristics([run], corners, rows)


def test_static_above_the_whole_supply_fails(tmp_path):
    folder = copy_case(tmp_path)
    log = folder / "spec" / "static" / "tt_pattern_42435" / "run.log"
    log.write_text(log.read_text().replace("static_nw = 30.012", "static_nw = 130"))
    with pytest.raises(sheet.SheetError, match="above the whole VDDA power"):
        sheet.power_split([load(folder)])


def test_substrate_range(run):
    lines = sheet.substrate_lines([run], CORNERS)
    tt = cells_of(lines[2])
    assert tt == ["tt", "60", "9.5 to 13.5", "at most 60", "at most 810", "R1"]
    assert cells_of(lines[3])[1] == sheet.NOT_YET_RUN


def test_decide_settling_is_the_slower_pattern(run):
    lines = sheet.decide_lines([run], CORNERS)
    fast = [line for line in lines if line.startswith("| tt | fast |")]
    assert cells_of(fast[0])[2:4] == ["95", "-0.090"]
    quiet = [line for line in lines if line.startswith("| tt | quiet |")]
    assert cells_of(quiet[0])[2] == "210"


def test_mismatch_samples_stay_out_of_nominal_tables(tmp_path):
    folder = copy_case(tmp_path)
    shutil.copytree(folder / "spec" / "decide" / "tt_pattern_65534_quiet_0", folder / "spec" / "decide" / "tt_sample_1")
    log = folder / "spec" / "decide" / "tt_sample_1" / "run.log"
    log.write_text(log.read_text().replace("t_dec_ns = 95.2", "t_dec_ns = 500"))
    lines = sheet.decide_lines([load(folder)], CORNERS)
    assert cells_of([line for line in lines if line.startswith("| tt | fast |")][0])[2] == "95"


def test_noise_rows(run):
    lines = sheet.noise_lines([run], CORNERS)
    assert cells_of(lines[2])[:3] == ["tt", "fast", "0.200"]
    assert cells_of(lines[3])[:3] == ["tt", "quiet", "0.210"]
    assert cells_of(lines[3])[5] == "0.610, 0.640"


def test_thresholds_over_samples(run):
    found, corner, params, samples, errors = sheet.threshold_data([run])
    assert (found.label, corner, sorted(samples)) == ("R1", "tt", [1, 2])
    assert params == {"quiet": 1.0, "temp": 70.0, "vdda": 0.45}
    assert errors[0][15] == pytest.approx(-2.0)
    assert errors[1][0] == pytest.approx(0.125)


def test_transfer_points(run):
    _, points = sheet.transfer_data([run])
    assert ("ss", 0, None, 2) in points
    assert ("tt", 1, 0.4, 0) in points


def test_butterfly_reads_nominal_point(run):
    _, corner, vdda, ramps, hold, plain = sheet.butterfly_data([run])
    assert (corner, vdda, hold, plain) == ("tt", 0.45, 201.13, 149.49)
    assert ramps["snm_bit"].shape == (21, 4)


def test_build_fills_every_block(tmp_path, run):
    page = template(tmp_path, leave_out="timing")
    sheet.build([run], "abc1234", plots=False, timing=False, sheet=page)
    text = page.read_text()
    assert "| Count errors over counts 0 to 16, fast mode |" in text
    assert "on commit abc1234" in text
    assert "32 signed thresholds from 2 mismatch samples" in text
    assert "| R1 | run | signoff sim | tt, ss, ff |" in text


# ---- NOT YET RUN

def test_absent_rows_read_not_yet_run(tmp_path, config):
    folder = copy_case(tmp_path)
    drop_later_benches(folder)
    lines = sheet.characteristics([load(folder)], *config)
    for label in ("Routed logic's power with its lines, fast mode, 100 kS/s", "Model thresholds against the transistors",
                  "Worst slack at the slow corner, 5% derate"):
        row = table_row(lines, label)
        assert [row[corner] for corner in CORNERS] == [sheet.NOT_YET_RUN] * 5
        assert row["Run"] == ""


def test_absent_benches_read_not_yet_run(tmp_path):
    folder = copy_case(tmp_path)
    drop_later_benches(folder)
    for bench in ("thresh", "decide", "cnoise", "static", "pnp", "power", "func", "snm"):
        shutil.rmtree(folder / "spec" / bench)
    values = folder / "spec" / "values.csv"
    kept = ("row,", "unit_cap_share,", "dac_match,", "write_time,", "plate_settle,")
    values.write_text("".join(line for line in values.open() if line.startswith(kept)))
    run = load(folder)
    assert sheet.threshold_data([run]) is None
    assert sheet.transfer_data([run]) is None
    assert sheet.butterfly_data([run]) is None
    assert sheet.threshold_summary(None)[0].startswith(f"Signed threshold errors: {sheet.NOT_YET_RUN}")
    for lines in (sheet.decide_lines([run], CORNERS), sheet.noise_lines([run], CORNERS),
                  sheet.static_lines([run], CORNERS), sheet.substrate_lines([run], CORNERS),
                  sheet.model_lines([run], CORNERS)):
        assert lines == [lines[0]] and sheet.NOT_YET_RUN in lines[0]
    assert sheet.logic_lines([run]) == [f"Logic bench and flow figures: {sheet.NOT_YET_RUN} (benches logic and flow)."]
    split = sheet.power_split([run])
    assert split["run"] is None
    assert all(cells_of(line)[2].startswith(sheet.NOT_YET_RUN) for line in sheet.power_lines(split)[2:])
    page = template(tmp_path, leave_out="timing")
    sheet.build([run], plots=False, timing=False, sheet=page)
    assert "0.0000" not in page.read_text()


def test_missing_plot_removes_its_old_picture(tmp_path, monkeypatch):
    monkeypatch.setattr(sheet, "HERE", tmp_path)
    old = tmp_path / "transfer.png"
    old.write_bytes(b"old")
    assert sheet.plot_block("transfer", None) == [f"Count transfer in both modes: {sheet.NOT_YET_RUN} (needs bench func)."]
    assert not old.exists()


# ---- THE WORST, IN BOTH ORDERS

@pytest.mark.parametrize("values", [[185.7, 208.4], [208.4, 185.7]])
def test_worst_under_a_min_is_the_lowest(values):
    assert sheet.worst(values, {"name": "hold_snm", "min": 60}) == 185.7


@pytest.mark.parametrize("values", [[-0.85, 3.89], [3.89, -0.85]])
def test_worst_under_a_max_is_the_highest(values):
    assert sheet.worst(values, {"name": "threshold_error", "max": 6}) == 3.89


@pytest.mark.parametrize("values", [[-4.8, 4.5], [4.5, -4.8]])
def test_worst_in_a_band_is_farthest_from_its_middle(values):
    assert sheet.worst(values, {"name": "thresh_signed_1", "min": -6, "max": 6}) == -4.8


def test_the_power_split_halves_are_not_swapped(tmp_path):
    folder = copy_case(tmp_path)
    log = folder / "spec" / "power" / "tt_quiet_0" / "run.log"
    log.write_text("count_errors = 0\nanalog_uw = 0.1\narray_uw = 0.25\nlines_uw = 0.2\n")
    with pytest.raises(sheet.SheetError, match="not within analog_uw"):
        sheet.power_split([load(folder)])


# ---- MISSING OR GARBLED

def test_missing_folder_fails(tmp_path):
    with pytest.raises(runread.RunError, match="no such run folder"):
        load(tmp_path / "nothing")


def test_missing_values_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(runread.RunError, match="no such file"):
        load(folder)


@pytest.mark.parametrize("line, message", [
    ("count_errors,tt quiet=0,zero,,schematic", "not a number"),
    ("count_errors,tt quiet=0,nan,,schematic", "not finite"),
    ("count_errors,nokit quiet=0,0,,schematic", "does not start with a corner"),
    ("count_errors,tt quiet,0,,schematic", "not NAME=VALUE"),
    ("count_errors,tt quiet=0,0", "3 fields"),
])
def test_garbled_values_fail(tmp_path, line, message):
    folder = copy_case(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(runread.RunError, match=message):
        load(folder)


def test_wrong_header_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where", "name,where", 1))
    with pytest.raises(runread.RunError, match="header"):
        load(folder)


def test_garbled_report_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "report.json").write_text("{\"verdict\": ")
    with pytest.raises(runread.RunError, match="not signoff's report"):
        load(folder)


@pytest.mark.parametrize("line", ["lines_uw = 0.2 uW", "lines_uw = oops", "lines_uw =", "noise = nan"])
def test_unparsed_log_line_fails(tmp_path, line):
    folder = copy_case(tmp_path)
    log = folder / "spec" / "power" / "tt_quiet_0" / "run.log"
    log.write_text(log.read_text().replace("lines_uw = 0.2", line))
    with pytest.raises(runread.RunError, match="unparsed line|is nan"):
        sheet.power_split([load(folder)])


def test_log_lines_that_assign_nothing_are_not_figures():
    found = runread.printed("Note: Compatibility modes selected: hs a\nnote: x = 1 is an estimate\n"
                            "tfin                =  6.3e-04\npa = 1e-07 from= 7.35e-05 to= 1.13e-04\n", "log")
    assert found == {"tfin": [6.3e-04], "pa": [1e-07]}


def test_figure_printed_twice_with_different_values_fails(tmp_path):
    folder = copy_case(tmp_path)
    log = folder / "spec" / "power" / "tt_quiet_0" / "run.log"
    log.write_text(log.read_text() + "array_uw = 0.3\n")
    with pytest.raises(runread.RunError, match="different values"):
        sheet.power_split([load(folder)])


def test_missing_printed_figure_fails(tmp_path):
    folder = copy_case(tmp_path)
    log = folder / "spec" / "power" / "tt_quiet_0" / "run.log"
    log.write_text("count_errors = 0\nanalog_uw = 0.25\narray_uw = 0.1\n")
    with pytest.raises(runread.RunError, match="lines_uw was not printed"):
        sheet.power_split([load(folder)])


def test_decide_point_without_settling_fails(tmp_path):
    folder = copy_case(tmp_path)
    log = folder / "spec" / "decide" / "tt_pattern_42435_quiet_1" / "run.log"
    log.write_text(log.read_text().replace("t_dec_ns", "t_dec_xx"))
    with pytest.raises(runread.RunError, match="t_dec_ns was not printed"):
        sheet.decide_lines([load(folder)], CORNERS)


def test_point_with_no_log_or_two_logs_fails(tmp_path):
    folder = copy_case(tmp_path)
    point = folder / "spec" / "thresh" / "tt_quiet_1_temp_70_vdda_0.45_sample_2"
    (point / "run.log").write_text("e1_mv = 0\n")
    with pytest.raises(runread.RunError, match="found 2"):
        sheet.threshold_data([load(folder)])
    (point / "run.log").unlink()
    (point / "command.log").unlink()
    with pytest.raises(runread.RunError, match="found 0"):
        sheet.threshold_data([load(folder)])


def test_wrong_power_counts_fail(tmp_path):
    folder = copy_case(tmp_path)
    log = folder / "spec" / "power" / "tt_quiet_0" / "run.log"
    log.write_text(log.read_text().replace("count_errors = 0", "count_errors = 1"))
    with pytest.raises(sheet.SheetError, match="converted wrong"):
        sheet.power_split([load(folder)])


def test_missing_netlist_fails(tmp_path, config):
    folder = copy_case(tmp_path)
    (folder / "spec" / "write" / "ss_temp_0_vdda_0.45" / "cells.spice").unlink()
    with pytest.raises(runread.RunError, match="cells.spice"):
        sheet.characteristics([load(folder)], *config)


def test_missing_signed_threshold_fails(tmp_path):
    folder = copy_case(tmp_path)
    log = folder / "spec" / "thresh" / "tt_quiet_1_temp_70_vdda_0.45_sample_2" / "command.log"
    log.write_text(log.read_text().replace("e7_mv", "e7_xx"))
    with pytest.raises(runread.RunError, match="e7_mv was not printed"):
        sheet.threshold_data([load(folder)])


def test_garbled_ramp_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "spec" / "snm" / "tt_vdda_0.45" / "snm_6t.txt").write_text(" time v(nz)\n1 2\n")
    with pytest.raises(sheet.SheetError, match="snm_6t"):
        sheet.butterfly_data([load(folder)])


def test_missing_marker_fails(tmp_path, run):
    page = template(tmp_path, leave_out="noise")
    with pytest.raises(sheet.SheetError, match="markers for noise"):
        sheet.build([run], plots=False, timing=False, sheet=page)


def test_where_with_a_sample():
    assert runread.parse_where("tt quiet=1 temp=70 vdda=0.45 sample 2", CORNERS) == (
        "tt", {"quiet": 1.0, "temp": 70.0, "vdda": 0.45}, "sample 2")
    assert runread.parse_where("ss vdda=0.45, 3sigma of 30 samples", CORNERS) == (
        "ss", {"vdda": 0.45}, "3sigma of 30 samples")
    with pytest.raises(runread.RunError, match="not a number"):
        runread.parse_where("tt quiet=1 sample two", CORNERS)


def test_conditions_count_the_samples():
    values = [runread.Value("thresh_width", "", "tt", {"vdda": 0.45}, f"sample {k}", 300.0, "uV") for k in (1, 2, 3)]
    assert sheet.conditions_text(values) == "vdda 0.45; each of 3 mismatch samples"


def test_point_names():
    assert runread.parse_point("tt_quiet_1_temp_70_vdda_0.45_sample_3", CORNERS) == (
        "tt", {"quiet": 1.0, "temp": 70.0, "vdda": 0.45}, 3)
    assert runread.parse_point("ff", CORNERS) == ("ff", {}, None)
    with pytest.raises(runread.RunError):
        runread.parse_point("tt_quiet", CORNERS)
    with pytest.raises(runread.RunError):
        runread.parse_point("nokit_quiet_1", CORNERS)


# ---- LOGIC TIMING

def test_timing_known_log():
    values = sheet.parse_timing(TIMING.read_text())
    assert values["conv_period_cycles"] == 10
    assert values["powerup_wl_cycles"] == 2
    lines = sheet.timing_lines(values, "abc1234")
    assert table_row(lines, "Write: word line high")["Measured"] == "1"
    assert "commit abc1234" in lines[-1]


@pytest.mark.parametrize("change, message", [
    (("conv_trials = 5", ""), "conv_trials not printed"),
    (("conv_trials = 5", "conv_trials = five"), "unparsed line"),
    (("conv_trials = 5", "conv_trials = 5\nconv_trials = 5"), "more than once"),
    (("write_wl_cycles = 1", "write_wl_cycles = -1"), "never seen"),
])
def test_timing_garbled_log_fails(change, message):
    with pytest.raises(sheet.SheetError, match=message):
        sheet.parse_timing(TIMING.read_text().replace(*change))


def test_timing_bench_on_the_logic():
    # the sequence of the plan, section Conversion, and the power-on write
    values = sheet.timing_figures()
    assert values["conv_period_cycles"] == 10
    assert values["conv_done_edge"] == 8
    assert (values["conv_xb_fall_half"], values["conv_xr_rise_half"]) == (2, 3)
    assert values["conv_rst_rise_half"] > values["conv_xb_rise_half"] >= values["conv_xr_fall_half"] + 1
    assert values["same_edge"] == 0
    assert (values["powerup_wl_cycles"], values["powerup_wen_lead_cycles"]) == (2, 1)
    assert (values["write_wl_cycles"], values["write_wen_lead_cycles"], values["write_wen_trail_cycles"]) == (1, 1, 1)


def test_timing_bench_that_cannot_run_fails():
    with pytest.raises(sheet.SheetError, match="could not run"):
        sheet.timing_figures(iverilog="nokit-iverilog")


def test_post_script_value_replaces_the_decks(tmp_path):
    folder = copy_case(tmp_path)
    point = folder / "spec" / "cnoise" / "tt_quiet_0"
    (point / "run.log").write_text("held_gain_lo = 0.626094\n")
    run = load(folder)
    assert sheet.noise_lines([run], CORNERS)[2].count("0.610") == 1
