"""Coupling of the extracted column's node COL to its row lines and its other nets."""

import re
import sys

UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CouplingError(ValueError):
    """The netlist can't give the figures: missing, garbled, or without COL."""


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise CouplingError(f"capacitance {text!r} is not a number")
    number, suffix = float(match.group(1)), match.group(2).lower()
    if suffix and suffix[0] not in UNITS:
        raise CouplingError(f"capacitance {text!r} has an unknown unit")
    return number * (UNITS[suffix[0]] if suffix else 1.0)


def read_coupling(path, node="COL"):
    """Capacitance in farads from node to every other net, summed over the netlist's capacitors."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CouplingError(f"{path}: {error.strerror}") from None
    ports = [line.split()[2:] for line in lines if line.lower().startswith(".subckt")]
    if not ports or node not in ports[0]:
        raise CouplingError(f"{path}: no subcircuit with a port {node}")
    coupling = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise CouplingError(f"{path}: capacitor line {line!r} is short")
        first, second = fields[1], fields[2]
        if node not in (first, second) or first == second:
            continue
        other = second if first == node else first
        coupling[other] = coupling.get(other, 0.0) + value(fields[3])
    if not coupling:
        raise CouplingError(f"{path}: no capacitor on {node}")
    return coupling


def figures(coupling, rows=16):
    """The figures in fF: worst row line coupling and the wiring sorted by kind."""
    row = {f"{name}{k}": coupling.get(f"{name}{k}", 0.0) for name in ("X", "XB", "WL") for k in range(rows)}
    worst = lambda name: max(row[f"{name}{k}"] for k in range(rows)) * 1e15
    plates = sum(c for net, c in coupling.items() if net.endswith("_plate"))
    return {
        "x_col_max_ff": worst("X"),
        "xb_col_max_ff": worst("XB"),
        "wl_col_max_ff": worst("WL"),
        "col_wiring_ff": sum(coupling.values()) * 1e15,
        "col_vss_ff": coupling.get("VSS", 0.0) * 1e15,
        "col_plates_ff": plates * 1e15,
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/extracted/hw_column.spice"
    try:
        result = figures(read_coupling(path))
    except CouplingError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
