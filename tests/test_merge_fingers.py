import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "merge_fingers_column.spice")
spec = importlib.util.spec_from_file_location("merge_fingers", os.path.join(ROOT, "layout", "merge_fingers.py"))
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(lines):
    return [merge_fingers.parse_device(line) for line in lines if line[:1] in "xX"]


def test_fingers_become_one_device():
    with open(CASE) as handle:
        merged = merge_fingers.merge(handle.read().splitlines())
    found = devices(merged)
    assert len(found) == 5
    pmos = found[0]
    assert (pmos["drain"], pmos["gate"], pmos["source"]) == ("A", "G", "VDDA")
    assert pmos["params"]["w"] == pytest.approx(3.0)
    assert pmos["params"]["nf"] == 3
    # the reversed finger's source is the merged device's drain
    assert pmos["params"]["ad"] == pytest.approx(0.29 + 0.145 + 0.145)
    assert pmos["params"]["as"] == pytest.approx(0.145 + 0.29 + 0.29)
    assert pmos["params"]["pd"] == pytest.approx(2.58 + 1.29 + 1.29)
    assert pmos["params"]["ps"] == pytest.approx(1.29 + 2.58 + 2.58)
    assert any(line.startswith("C0 A VSS") for line in merged)


def test_different_devices_stay_apart():
    with open(CASE) as handle:
        found = devices(merge_fingers.merge(handle.read().splitlines()))
    models = [(d["model"], d["gate"], d["params"]["l"], d["params"].get("nf", 1)) for d in found]
    assert ("sky130_fd_pr__nfet_01v8_lvt", "G", 0.5, 1) in models
    assert ("sky130_fd_pr__nfet_01v8", "G", 0.15, 1) in models
    assert ("sky130_fd_pr__nfet_01v8", "A", 0.15, 1) in models
    assert ("sky130_fd_pr__nfet_01v8", "G", 0.5, 1) in models


@pytest.mark.parametrize("text", [
    "X0 A G VDDA VDDA sky130_fd_pr__pfet_01v8 w=1\n",
    "X0 A G VDDA VDDA sky130_fd_pr__pfet_01v8 w=one l=0.15\n",
    "X0 A G VDDA VDDA sky130_fd_pr__pfet_01v8 w l=0.15\n",
])
def test_garbled_devices_fail(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text.splitlines())


def test_missing_or_empty_netlist_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert merge_fingers.main(["merge_fingers.py", str(empty), str(tmp_path / "out.spice")]) == 1
