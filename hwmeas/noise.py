"""Comparator input-referred noise over its integration window, from the cnoise bench's .noise.

An estimate: ngspice has no periodic noise analysis, and its devices are silent in transient.
The cnoise bench biases the comparator at its decision-phase operating point (tail on, the
integrating nodes held at their mid-integration level), runs .noise from the differential
integrating-node output and writes the input-referred spectrum S(f) (one-sided, V/sqrt(Hz),
ngspice's inoise_spectrum: output noise over the squared gain from the input source). It also
measures the integration window T (from a clocked copy of the comparator, same corner and mode).

During the window the pair's differential current is integrated on the integrating nodes, so
what the latch receives is the input averaged over T. Averaging over T weights the input noise
by the boxcar's power response,

    sigma^2 = integral over f of S(f)^2 * sinc^2(pi f T) df,     sinc(x) = sin(x)/x,

which for white noise S0 is S0^2 / (2 T): a noise bandwidth of 1/(2 T). The spectrum is
interpolated (log-log) onto a dense grid that resolves the sinc's lobes; beyond the last
analysed frequency nothing is added, and below the first one (the bench starts at 1 kHz, the
record of about a hundred conversions) the slow noise counts as offset, not noise.

Files in the run folder: cnoise_spectrum.txt (wrdata: frequency, inoise_spectrum; a header
line) and cnoise_window.txt (one line: T in seconds, then the mode, 0 fast or 1 quiet).
Run as `python3 -m hwmeas.noise [DIR]` (DIR defaults to $SIGNOFF_DIR); it prints

    noise_mv = the rms input-referred noise over the window, mV

and a note line, and exits non-zero, printing no figure, when a file is missing or garbled.
"""

import os
import sys

import numpy as np


class NoiseError(ValueError):
    """The bench's output can't give a noise figure: a missing or garbled file or value."""


def read_spectrum(path):
    """Read (f, S) written by wrdata: a header line, then rows of f, S (the scale column
    repeated is allowed: f S or f f S). Frequencies must rise, S must be positive and finite."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file (the .noise analysis did not run or wrote nothing)")
    rows = []
    with open(path) as handle:
        lines = handle.read().split("\n")
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1:
                continue  # the header line
            raise NoiseError(f"{path}, line {number}: not numbers: {line.strip()!r}") from None
        if len(values) == 3:
            values = [values[0], values[2]]
        if len(values) != 2:
            raise NoiseError(f"{path}, line {number}: {len(values)} columns, expected 2 or 3")
        rows.append(values)
    data = np.array(rows, dtype=float)
    if len(data) < 10:
        raise NoiseError(f"{path}: {len(data)} points, too few for a spectrum")
    f, s = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise NoiseError(f"{path}: a value is not finite")
    if not np.all(np.diff(f) > 0) or f[0] <= 0:
        raise NoiseError(f"{path}: frequencies are not positive and rising")
    if not np.all(s > 0):
        raise NoiseError(f"{path}: a spectral density is zero or negative")
    return f, s


def read_window(path):
    """Read T (s) and the mode (0 fast, 1 quiet) from one line."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file (the window was not measured)")
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != 2:
        raise NoiseError(f"{path}: expected two values (T and mode), found {len(fields)}")
    try:
        t_int, mode = float(fields[0]), float(fields[1])
    except ValueError:
        raise NoiseError(f"{path}: not numbers: {fields!r}") from None
    if not np.isfinite(t_int) or t_int <= 0:
        raise NoiseError(f"{path}: the window T = {fields[0]} s is not positive")
    if mode not in (0.0, 1.0):
        raise NoiseError(f"{path}: mode {fields[1]} is neither 0 (fast) nor 1 (quiet)")
    return t_int, int(mode)


def window_rms(f, s, t_int, points_per_lobe=16):
    """rms (V) of the input-referred noise S (V/sqrt(Hz) at rising f) averaged over a window of
    t_int seconds: the integral of S^2 sinc^2(pi f T) from f[0] to f[-1]."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if t_int <= 0:
        raise NoiseError(f"the window T = {t_int} s is not positive")
    if len(f) != len(s) or len(f) < 2 or not np.all(np.diff(f) > 0) or f[0] <= 0:
        raise NoiseError("frequencies must be positive and rising, one per density")
    if not np.all(s > 0):
        raise NoiseError("a spectral density is zero or negative")
    # Dense grid: logarithmic below the first null (1/T), linear lobes above it.
    first_null = 1.0 / t_int
    low = np.geomspace(f[0], min(first_null, f[-1]), 2000)
    grids = [low]
    if f[-1] > first_null:
        step = first_null / points_per_lobe
        count = int(np.ceil((f[-1] - first_null) / step)) + 1
        if count > 4_000_000:
            # far lobes: logarithmic steps still resolve the 1/f^2 envelope well enough
            grids.append(np.geomspace(first_null, f[-1], 200000))
        else:
            grids.append(np.linspace(first_null, f[-1], count))
    grid = np.unique(np.concatenate(grids))
    density = np.exp(np.interp(np.log(grid), np.log(f), np.log(s))) ** 2
    weight = np.sinc(grid * t_int) ** 2  # numpy's sinc is sin(pi x)/(pi x)
    return float(np.sqrt(np.trapezoid(density * weight, grid)))


def figures(folder):
    f, s = read_spectrum(os.path.join(folder, "cnoise_spectrum.txt"))
    t_int, mode = read_window(os.path.join(folder, "cnoise_window.txt"))
    return {"noise_mv": window_rms(f, s, t_int) * 1e3}, t_int, mode


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values, t_int, mode = figures(folder)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"note: noise_mv is an estimate from .noise (ngspice has no periodic noise analysis), "
          f"{'quiet' if mode else 'fast'} mode, input-referred, sinc^2 weighting of a "
          f"{t_int * 1e9:.1f} ns integration window")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
