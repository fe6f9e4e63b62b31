"""Hold static noise margin of the bit from the snm bench's ramped data.

Seevinck's method: a series noise source vn in each of the bit's two feedback paths, poled so
that a positive vn pushes the bit from q = 1 towards q = 0. The bench ramps vn slowly up from a
value that forces q = 1 and back down to it, and writes (time, vn, q, qb). On the way up the bit
keeps q = 1 until vn reaches the flip point, the noise margin of the state q = 1; on the way
down it loses q = 0 at vn = -SNM of that state. The hold SNM is the smaller of the two:

    SNM = min(vn_flip_up, -vn_flip_down)

The flip point is where q - qb changes sign, linearly interpolated between the two points around
it. A state that is not stable even at vn = 0 gives a negative margin.

Files (wrdata with a single scale column and a header line): snm_bit.txt for the body-biased
bit and snm_6t.txt for the plain 6T cell beside it, each with the columns time, vn, q, qb. Run
as `python3 -m hwmeas.snm [DIR]` (DIR defaults to $SIGNOFF_DIR); it prints, in mV,

    hold_mv  = the bit's hold SNM
    plain_mv = the plain 6T cell's hold SNM
    gain_mv  = hold_mv - plain_mv

and exits non-zero, printing no figure, when a file is missing or garbled or a ramp shows no
single clean flip each way.
"""

import os
import sys

import numpy as np


class SnmError(ValueError):
    """The swept data can't give a noise margin: a missing or garbled file, or no clean flip."""


def read_ramp(path):
    """Read one ramp written by wrdata: a header line, then rows of time, vn, q, qb."""
    if not os.path.isfile(path):
        raise SnmError(f"{path}: no such file (the ramp did not run or wrote nothing)")
    with open(path) as handle:
        header = handle.readline().split()
        rows = handle.read().split("\n")
    if len(header) != 4:
        raise SnmError(f"{path}: header {header!r} is not four names (time, vn, q, qb)")
    data = []
    for number, row in enumerate(rows, start=2):
        if not row.strip():
            continue
        try:
            values = [float(field) for field in row.split()]
        except ValueError:
            raise SnmError(f"{path}, line {number}: not numbers: {row.strip()!r}") from None
        if len(values) != 4:
            raise SnmError(f"{path}, line {number}: {len(values)} columns, expected 4")
        data.append(values)
    data = np.array(data)
    if len(data) < 5:
        raise SnmError(f"{path}: {len(data)} points, too few for a ramp")
    if not np.all(np.isfinite(data)):
        raise SnmError(f"{path}: a value is not finite")
    # times may repeat to the printed precision where the steps are short (at a flip)
    if np.any(np.diff(data[:, 0]) < 0):
        raise SnmError(f"{path}: time goes back")
    return data[:, 1], data[:, 2], data[:, 3]


def split_ramp(vn, q, qb):
    """The up and the down part of a ramp that rises from below 0 to its top and falls back:
    two tuples (vn, q, qb), each monotonic in vn."""
    vn = np.asarray(vn, dtype=float)
    top = int(np.argmax(vn))
    if not (vn[0] < 0 < vn[top] and vn[-1] < 0) or top in (0, len(vn) - 1):
        raise SnmError(f"vn does not rise from below 0 ({vn[0]:.3g} V) to above it and fall back")
    up = slice(0, top + 1)
    down = slice(top, len(vn))
    if np.any(np.diff(vn[up]) < 0) or np.any(np.diff(vn[down]) > 0):
        raise SnmError("vn is not monotonic on each side of its top")
    return (vn[up], q[up], qb[up]), (vn[down], q[down], qb[down])


def flip_point(vn, q, qb, start_high):
    """The value of vn where q - qb changes sign, once: the part must start in the forced state
    (q above qb if start_high, else below) and end in the other one."""
    diff = np.asarray(q, dtype=float) - np.asarray(qb, dtype=float)
    vn = np.asarray(vn, dtype=float)
    state = diff > 0
    if diff[0] == 0 or state[0] != start_high:
        raise SnmError(f"the ramp does not start in the forced state (q - qb = {diff[0]:.4g} V)")
    if diff[-1] == 0 or state[-1] == start_high:
        raise SnmError(f"the state never flips within the ramp (q - qb = {diff[-1]:.4g} V at its end)")
    changes = np.nonzero(state[1:] != state[:-1])[0]
    if len(changes) != 1:
        places = ", ".join(f"{vn[i]:.4g}" for i in changes)
        raise SnmError(f"{len(changes)} flips (at vn = {places} V), expected one")
    i = changes[0]
    return vn[i] + (vn[i + 1] - vn[i]) * diff[i] / (diff[i] - diff[i + 1])


def hold_snm(up, down):
    """The hold SNM (V) from the up part (q = 1 forced at its start) and the down part (q = 0
    forced at its start) of a ramp, each a tuple (vn, q, qb); also the two states' margins."""
    vn_up = np.asarray(up[0])
    vn_down = np.asarray(down[0])
    if not vn_up[-1] > vn_up[0]:
        raise SnmError("the up part does not rise")
    if not vn_down[-1] < vn_down[0]:
        raise SnmError("the down part does not fall")
    margin_one = flip_point(*up, start_high=True)
    margin_zero = -flip_point(*down, start_high=False)
    return min(margin_one, margin_zero), margin_one, margin_zero


def cell_snm(path):
    """The hold SNM (V) of one cell from its ramp file."""
    up, down = split_ramp(*read_ramp(path))
    return hold_snm(up, down)[0]


def figures(folder):
    """hold_mv, plain_mv and gain_mv from the two ramp files in folder."""
    hold = cell_snm(os.path.join(folder, "snm_bit.txt")) * 1e3
    plain = cell_snm(os.path.join(folder, "snm_6t.txt")) * 1e3
    return {"hold_mv": hold, "plain_mv": plain, "gain_mv": hold - plain}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(folder)
    except SnmError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
