"""Write an extracted netlist with each drawn multi-finger transistor as one device with nf."""

import re
import sys
from collections import OrderedDict


class NetlistError(ValueError):
    """The extracted netlist can't be read."""


def parse_device(line):
    fields = line.split()
    if len(fields) < 7 or "fet" not in fields[5]:
        return None
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"device line {line!r} has a parameter without a value")
        key, value = item.split("=", 1)
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"device line {line!r}: {key} is not a number") from None
    if "w" not in params or "l" not in params:
        raise NetlistError(f"device line {line!r} has no w or l")
    name, drain, gate, source, body, model = fields[:6]
    return dict(name=name, drain=drain, gate=gate, source=source, body=body, model=model, params=params)


def merge(lines):
    """Fingers in parallel (same model, gate, body, l and finger width, the same two diffusion
    nets in either order) become one device with w summed and nf counted."""
    groups = OrderedDict()
    out = []
    for line in lines:
        device = parse_device(line) if line[:1] in "xX" else None
        if device is None:
            out.append(line)
            continue
        p = device["params"]
        key = (device["model"], device["gate"], device["body"], frozenset((device["drain"], device["source"])),
               p["l"], p["w"])
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(device)
    result = []
    for item in out:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        total = dict(ad=0.0, pd=0.0, ps=0.0, **{"as": 0.0})
        for f in fingers:
            same = f["drain"] == first["drain"]
            total["ad"] += f["params"].get("ad" if same else "as", 0.0)
            total["pd"] += f["params"].get("pd" if same else "ps", 0.0)
            total["as"] += f["params"].get("as" if same else "ad", 0.0)
            total["ps"] += f["params"].get("ps" if same else "pd", 0.0)
        count = sum(int(f["params"].get("nf", 1)) for f in fingers)
        width = sum(f["params"]["w"] for f in fingers)
        text = (f"{first['name']} {first['drain']} {first['gate']} {first['source']} {first['body']} "
                f"{first['model']} ad={total['ad']:.6g} pd={total['pd']:.6g} as={total['as']:.6g} "
                f"ps={total['ps']:.6g} w={width:.6g} l={first['params']['l']:.6g}")
        result.append(text + (f" nf={count}" if count > 1 else ""))
    return result


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        if not any(re.match(r"\.subckt\s", line, re.I) for line in lines):
            raise NetlistError(f"{argv[1]}: no subcircuit")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if parse_device(line) if line[:1] in "xX")
    after = sum(1 for line in merged if line[:1] in "xX" and parse_device(line))
    print(f"{argv[2]}: {before} transistors written as {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
