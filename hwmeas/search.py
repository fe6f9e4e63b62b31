"""Threshold search and threshold errors for the SAR's decision levels.

Threshold k lies between counts k-1 and k. With k-1 rows active the column node sits at
V_COL = VCR + a*(k - 1/2) (a = VDDA*Cu/C_COL, one count), and the trial D = k compares it with
V_DACN = a*k (the plan, section The count). The ideal decision flips at VCR = +a/2. The threshold
error referred to the column node is the measured flip level less that ideal:

    e_k = VCR*_k - a/2

A positive e_k means the threshold sits higher than the ideal half-count level.

The search moves VCR only, within +-1 count of VSS, so that COL's reset switch sees the same
conditions as DACN's (the plan's design review, DR11). Its first steps go to the root of a
continuous figure f(VCR) that changes sign near where the decision flips; then the decisions
alone close a bracket: the result is the midpoint of the tightest bracket of opposite decisions.
"""

import math
from dataclasses import dataclass, field


class SearchError(ValueError):
    """The inputs can't give a threshold: no bracket, a step outside the range, or a bad value."""


def _finite(*values):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"not a finite number: {value!r}")


def secant(x0, f0, x1, f1):
    """The root of the line through (x0, f0) and (x1, f1)."""
    _finite(x0, f0, x1, f1)
    if f1 == f0:
        raise SearchError("secant step with equal values: the figure does not move with VCR")
    return x1 - f1 * (x1 - x0) / (f1 - f0)


@dataclass
class Search:
    """One threshold's search. Steps are (vcr, f, decided_high): decided_high is True when the
    conversion returned k (the higher count), False when it returned k-1."""

    step: float               # one count at the column node, V (the nominal a)
    limit_counts: float = 1.0  # VCR stays within +-limit_counts * step of VSS
    slope: float = 1.0         # the figure's change per volt of VCR, for the first step only
    confirm: float = 20e-6     # V: the first step past the figure's root, towards the missing decision
    figure_steps: int = 2      # steps placed by the figure (the ideal level, then its root)
    steps: list = field(default_factory=list)

    def __post_init__(self):
        _finite(self.step, self.limit_counts, self.slope, self.confirm)
        if self.step <= 0 or self.slope <= 0 or self.confirm <= 0 or self.figure_steps < 1:
            raise SearchError(f"one count, the slope and the confirming step must be positive and at least one "
                              f"step placed by the figure: {self.step}, {self.slope}, {self.confirm}, {self.figure_steps}")

    @property
    def bound(self):
        return self.limit_counts * self.step

    def first(self):
        """The ideal flip level: VCR = +a/2 with k-1 rows active."""
        return self.step / 2

    def add(self, vcr, f, decided_high):
        _finite(vcr, f)
        if abs(vcr) > self.bound * (1 + 1e-9):
            raise SearchError(f"VCR {vcr * 1e3:.3f} mV is outside +-1 count ({self.bound * 1e3:.3f} mV)")
        self.steps.append((vcr, f, bool(decided_high)))

    def bracket(self):
        """(highest VCR that decided low, lowest VCR that decided high), either may be None."""
        low = [vcr for vcr, _, high in self.steps if not high]
        high = [vcr for vcr, _, high in self.steps if high]
        return (max(low) if low else None, min(high) if high else None)

    def root(self):
        """Where the figure crosses zero, from the latest two steps by secant (from one step, by
        the slope given)."""
        if len(self.steps) == 1:
            vcr, f, _ = self.steps[0]
            return vcr - f / self.slope
        (x0, f0, _), (x1, f1, _) = self.steps[-2], self.steps[-1]
        return secant(x0, f0, x1, f1) if f1 != f0 else x1

    def next(self):
        """The next VCR to try. First the ideal level; then steps to the root of the figure (by
        the slope given, then by secant); then the decisions alone. From the tightest point on
        the side of the last figure step's decision, a step by `confirm` (four times more for
        each such step already taken) towards the other decision, until the other decision
        lies within that distance; then bisection of the bracket. The figure misses the
        latch's own offset, which the decisions find."""
        if not self.steps:
            return self.first()
        if len(self.steps) < self.figure_steps:
            return max(-self.bound, min(self.bound, self.root()))
        low, high = self.bracket()
        above = self.steps[self.figure_steps - 1][2]   # the last figure step decided high
        base = high if above else low
        other = low if above else high
        taken = len(self.steps) - self.figure_steps
        size = self.confirm * 4 ** taken
        if other is not None and abs(base - other) <= size:
            guess = (low + high) / 2
        else:
            guess = base - size if above else base + size
        return max(-self.bound, min(self.bound, guess))

    def result(self):
        """(flip, width, crossed): the flip level, the width of what is known of it, and whether
        the decisions crossed. Normally the midpoint and width of the tightest bracket of
        opposite decisions. Where a high decision lies below a low one (the decisions depend on
        more than VCR: the circuit's history), the flip is the midpoint of the band between the
        highest low and the lowest high decision, and the width is that band: crossed is True.
        No decision of one kind is an error."""
        low, high = self.bracket()
        if low is None or high is None:
            raise SearchError("no bracket: every step decided the same way; the threshold lies beyond +-1 count")
        return (low + high) / 2, abs(high - low), low > high


def threshold_error(flip_vcr, step):
    """e_k = VCR* - a/2, in volts (see the module's text)."""
    _finite(flip_vcr, step)
    return flip_vcr - step / 2


def summarise(errors):
    """From the signed errors of one sample, {k: e_k}: the worst magnitude and the mean (the
    mean is the common part, mostly the comparator's offset; the plan's design review, DR7)."""
    if not errors:
        raise SearchError("no threshold errors")
    for value in errors.values():
        _finite(value)
    worst_k = max(errors, key=lambda k: abs(errors[k]))
    return {"worst": abs(errors[worst_k]), "worst_k": worst_k, "mean": sum(errors.values()) / len(errors)}
