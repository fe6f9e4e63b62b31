"""Tests of the output latch measurement (hwmeas.latch) on waveforms written like its decks'."""

import numpy as np

from hwmeas.latch import deck, judge, level_deck, levels

VDD = 1.8
PERIOD = 1e-6


def write(path, time, *columns):
    """wrdata's layout: time and value for every vector."""
    table = np.column_stack([x for column in columns for x in (time, column)])
    np.savetxt(path, table)


def decisions_wave(path, sides, taken):
    """OH or OL at 0.9 V late in each decision, DEC high where the latch took a high one."""
    time = np.linspace(0, len(sides) * PERIOD, 2000 * len(sides) + 1)
    k = np.minimum((time / PERIOD).astype(int), len(sides) - 1)
    late = (time / PERIOD - k) > 0.6
    high = np.array(sides)[k]
    oh = np.where(late & high, 0.9, 0.0)
    ol = np.where(late & ~high, 0.9, 0.0)
    dec = VDD * np.array(taken, dtype=float)[k]
    flat = np.zeros_like(time)
    write(path, time, oh, ol, dec, flat + VDD, dec, VDD - dec)


def test_a_latch_that_follows_is_judged_right(tmp_path):
    path = tmp_path / "wave.txt"
    sides = [True, False, True, True]
    decisions_wave(path, sides, sides)
    rows = judge([(0.015, 0.03)] * 4, PERIOD, VDD, path)
    assert all(row["took"] and row["resolved"] for row in rows)


def test_a_missed_set_is_caught(tmp_path):
    path = tmp_path / "wave.txt"
    decisions_wave(path, [True, False, True, True], [True, False, False, True])
    rows = judge([(0.015, 0.03)] * 4, PERIOD, VDD, path)
    assert [row["took"] for row in rows] == [True, True, False, True]


def test_a_run_that_stopped_early_gives_no_rows(tmp_path):
    path = tmp_path / "wave.txt"
    decisions_wave(path, [True, False, True], [True, False, True])
    assert judge([(0.015, 0.03)] * 4, PERIOD, VDD, path) is None


def test_levels_read_oh_where_each_signal_rises(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.linspace(0, 1e-6, 1001)
    oh = np.linspace(0, 1.2, 1001)
    done = np.where(oh > 0.8, VDD, 0.0)
    dec = np.where(oh > 0.85, VDD, 0.0)
    write(path, time, oh, dec, done)
    at_done, at_dec = levels(VDD, path)
    assert abs(at_done - 0.8) < 0.002 and abs(at_dec - 0.85) < 0.002


def test_levels_without_a_set_give_nan(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.linspace(0, 1e-6, 11)
    write(path, time, time * 1e6, np.zeros(11), np.zeros(11))
    assert all(np.isnan(levels(VDD, path)))


def test_decks_carry_the_seed_and_the_cell(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("* COMPLETION\nxa DONE SETB VDD VDD p\nxb Q SETB VDD VDD p\n.ends\n")
    decisions, period, text = deck(cell, "ss", 1.62, 0, 1, 7, tmp_path / "w.txt")
    assert ".option seed=7" in text and f".include {cell}" in text and "MC_MM_SWITCH=1" in text
    assert period == 4e-6 and len(decisions) > 8
    forced = level_deck(cell, "ff", 1.98, 70, 3, tmp_path / "w.txt", forced=True)
    assert "xa DONE" not in forced and "xb Q SETB" in forced and "vdone" in forced
