import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "coupling_column.spice")
spec = importlib.util.spec_from_file_location("coupling", os.path.join(ROOT, "layout", "coupling.py"))
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)


def write(tmp_path, text):
    path = tmp_path / "column.spice"
    path.write_text(text)
    return str(path)


def test_known_netlist():
    result = coupling.figures(coupling.read_coupling(CASE), rows=2)
    assert result["x_col_max_ff"] == pytest.approx(0.035)
    assert result["xb_col_max_ff"] == pytest.approx(0.001)
    assert result["wl_col_max_ff"] == 0.0
    assert result["col_vss_ff"] == pytest.approx(20.0)
    assert result["col_plates_ff"] == pytest.approx(0.25)
    assert result["col_wiring_ff"] == pytest.approx(20.0 + 0.25 + 0.02 + 0.035 + 0.001)


@pytest.mark.parametrize("first, second", [("2e-17", "3.5e-17"), ("3.5e-17", "2e-17")])
def test_worst_row_in_both_orders(tmp_path, first, second):
    text = f".subckt hw_column X0 X1 COL VSS\nC0 COL X0 {first}\nC1 X1 COL {second}\n.ends\n"
    result = coupling.figures(coupling.read_coupling(write(tmp_path, text)), rows=2)
    assert result["x_col_max_ff"] == pytest.approx(0.035)


def test_parallel_capacitors_add(tmp_path):
    text = ".subckt hw_column X0 COL VSS\nC0 COL X0 10a\nC1 X0 COL 15a\n.ends\n"
    result = coupling.figures(coupling.read_coupling(write(tmp_path, text)), rows=1)
    assert result["x_col_max_ff"] == pytest.approx(0.025)


@pytest.mark.parametrize("text", [
    ".subckt hw_column X0 VSS\nC0 X0 VSS 1f\n.ends\n",
    ".subckt hw_column X0 COL VSS\nC0 X0 VSS 1f\n.ends\n",
    ".subckt hw_column X0 COL VSS\nC0 COL X0 one\n.ends\n",
    ".subckt hw_column X0 COL VSS\nC0 COL X0\n.ends\n",
    "",
])
def test_bad_netlists_fail(tmp_path, text):
    with pytest.raises(coupling.CouplingError):
        coupling.read_coupling(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    assert coupling.main(["coupling.py", str(tmp_path / "none.spice")]) == 1
