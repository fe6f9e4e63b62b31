"""Tests of the hold SNM measurement (hwmeas.snm): known answers, both orders, bad inputs.

The cases in tests/cases/snm_* are ramps written like the snm bench's (time, vn, q, qb): vn from
-0.3 V up to +0.3 V and back, q a smooth step of 10 mV width at the flip points chosen below.
"""

import os

import numpy as np
import pytest

from hwmeas.snm import SnmError, figures, flip_point, hold_snm, main, read_ramp, split_ramp

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDDA = 0.45


def case(name):
    return os.path.join(CASES, name)


def ramp(margin_one, margin_zero, step=0.005, width=0.01):
    """A ramp with q = 1 lost at vn = +margin_one and q = 0 lost at vn = -margin_zero."""
    up = np.arange(-0.3, 0.3 + step / 2, step)
    down = up[::-1]
    q_up = VDDA / 2 * (1 + np.tanh((margin_one - up) / width))
    q_down = VDDA / 2 * (1 + np.tanh((-margin_zero - down) / width))
    return (up, q_up, VDDA - q_up), (down, q_down, VDDA - q_down)


# ---- known answers


def test_known_case_files():
    # the bit: q = 1 lost at +150.3 mV, q = 0 at -91.7 mV; the 6T: +60.4 mV and -125.1 mV
    values = figures(case("snm_known"))
    assert values["hold_mv"] == pytest.approx(91.7, abs=0.1)
    assert values["plain_mv"] == pytest.approx(60.4, abs=0.1)
    assert values["gain_mv"] == pytest.approx(31.3, abs=0.2)


def test_flip_point_interpolates_between_points():
    vn = np.array([0.10, 0.11, 0.12, 0.13])
    q = np.array([0.40, 0.30, 0.10, 0.00])
    qb = np.array([0.00, 0.10, 0.20, 0.40])
    # q - qb = 0.4, 0.2, -0.1, -0.4: zero two thirds of the way from 0.11 to 0.12
    assert flip_point(vn, q, qb, start_high=True) == pytest.approx(0.11 + 0.01 * 2 / 3)


def test_down_part_gives_its_margin_with_the_sign_turned():
    up, down = ramp(0.200, 0.050)
    snm, margin_one, margin_zero = hold_snm(up, down)
    assert margin_one == pytest.approx(0.200, abs=1e-4)
    assert margin_zero == pytest.approx(0.050, abs=1e-4)
    assert snm == pytest.approx(0.050, abs=1e-4)


def test_a_state_lost_before_zero_gives_a_negative_margin():
    up, down = ramp(-0.020, 0.120)
    assert hold_snm(up, down)[0] == pytest.approx(-0.020, abs=1e-4)


# ---- the worse of the two states, in both orders


def test_worse_state_is_q_one():
    up, down = ramp(0.080, 0.130)
    assert hold_snm(up, down)[0] == pytest.approx(0.080, abs=1e-4)


def test_worse_state_is_q_zero():
    up, down = ramp(0.130, 0.080)
    assert hold_snm(up, down)[0] == pytest.approx(0.080, abs=1e-4)


def test_gain_sign_follows_the_cells(tmp_path):
    # the bit worse than the 6T: the gain must come out negative
    for name, (one, zero) in {"snm_bit.txt": (0.070, 0.090), "snm_6t.txt": (0.100, 0.110)}.items():
        (up, down) = ramp(one, zero)
        vn = np.concatenate([up[0], down[0][1:]])
        q = np.concatenate([up[1], down[1][1:]])
        t = np.arange(len(vn))
        np.savetxt(tmp_path / name, np.column_stack([t, vn, q, VDDA - q]), header="time v(nz) v(q) v(qb)", comments="")
    values = figures(str(tmp_path))
    assert values["hold_mv"] == pytest.approx(70.0, abs=0.1)
    assert values["plain_mv"] == pytest.approx(100.0, abs=0.1)
    assert values["gain_mv"] == pytest.approx(-30.0, abs=0.2)


def test_split_ramp_keeps_the_top_in_both_parts():
    vn, q, qb = read_ramp(os.path.join(case("snm_known"), "snm_bit.txt"))
    up, down = split_ramp(vn, q, qb)
    assert up[0][0] == pytest.approx(-0.3) and up[0][-1] == pytest.approx(0.3)
    assert down[0][0] == pytest.approx(0.3) and down[0][-1] == pytest.approx(-0.3)


# ---- main prints the figures, or fails with no figure


def test_main_prints_the_three_figures(capsys):
    assert main([case("snm_known")]) == 0
    out = capsys.readouterr().out
    lines = dict(line.split(" = ") for line in out.strip().splitlines())
    assert set(lines) == {"hold_mv", "plain_mv", "gain_mv"}
    assert float(lines["hold_mv"]) == pytest.approx(91.7, abs=0.1)


@pytest.mark.parametrize("name, says", [
    ("snm_missing", "no such file"),
    ("snm_garbled", "not numbers"),
    ("snm_noflip", "never flips"),
    ("snm_twoflips", "3 flips"),
])
def test_bad_inputs_fail_with_no_figure(name, says, capsys):
    assert main([case(name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert says in captured.err


def test_main_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2
    assert capsys.readouterr().out == ""


def test_ramp_that_does_not_start_in_the_forced_state():
    up, down = ramp(0.1, 0.1)
    vn, q, qb = up
    with pytest.raises(SnmError, match="forced state"):
        flip_point(vn, qb, q, start_high=True)


def test_header_with_wrong_columns(tmp_path):
    path = tmp_path / "snm_bit.txt"
    path.write_text("v-sweep v(q) v(qb)\n0 0.45 0\n1 0.45 0\n")
    with pytest.raises(SnmError, match="four names"):
        read_ramp(str(path))


def test_non_finite_value(tmp_path):
    path = tmp_path / "snm_bit.txt"
    rows = "\n".join(f"{i} {-0.3 + 0.1 * i} {'nan' if i == 3 else 0.45} 0" for i in range(7))
    path.write_text("time v(nz) v(q) v(qb)\n" + rows + "\n")
    with pytest.raises(SnmError, match="not finite"):
        read_ramp(str(path))
