"""Threshold search steered by the SAR's own decisions."""

import math
from dataclasses import dataclass, field


class SearchError(ValueError):
    """No threshold from these inputs: no bracket, too wide a bracket, a bad value."""


def _finite(*values):
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"not a finite number: {value!r}")


@dataclass
class Search:
    """One threshold's search over the column reset level VCR.

    Threshold k is converted with k-1 rows active, so its ideal flip lies at VCR = a/2 for a
    count a. Each step is (vcr, figure, decided_high), decided_high True when the conversion
    returned k. The figure grows with the input, and its slope and its value at the flip come
    from the run. It only places steps, and the decisions alone close the bracket."""

    step: float                  # one count at the column node, V
    start: float = None          # first probe, V (default the ideal level a/2)
    slope: float = None          # figure per volt of VCR from earlier thresholds, if known
    flip_figure: float = 0.0     # figure at which the decision flips, from earlier thresholds
    width: float = 0.5e-3        # V: the widest bracket accepted
    limit_counts: float = 1.0    # VCR stays within +-1 count of VSS
    max_steps: int = 12
    steps: list = field(default_factory=list)
    trusted: bool = True         # False once a step placed by the figure decided against it

    def __post_init__(self):
        if self.start is None:
            self.start = self.step / 2
        _finite(self.step, self.start, self.flip_figure, self.width, self.limit_counts)
        if self.slope is not None:
            _finite(self.slope)
        if self.step <= 0 or self.width <= 0 or self.limit_counts <= 0 or self.max_steps < 2:
            raise SearchError(f"bad settings: step {self.step}, width {self.width}, "
                              f"limit {self.limit_counts}, max_steps {self.max_steps}")
        self._expected = None

    @property
    def bound(self):
        return self.limit_counts * self.step

    def _clip(self, vcr):
        return max(-self.bound, min(self.bound, vcr))

    def add(self, vcr, figure, decided_high):
        _finite(vcr, figure)
        if not isinstance(decided_high, bool):
            raise SearchError(f"a decision must be True or False, not {decided_high!r}")
        if abs(vcr) > self.bound * (1 + 1e-9):
            raise SearchError(f"VCR {vcr * 1e3:.3f} mV is outside +-1 count ({self.bound * 1e3:.3f} mV)")
        if self._expected is not None and self._expected != decided_high:
            self.trusted = False
        self._expected = None
        self.steps.append((vcr, figure, decided_high))

    def bracket(self):
        """(highest VCR that decided low, lowest VCR that decided high), either may be None."""
        low = [vcr for vcr, _, high in self.steps if not high]
        high = [vcr for vcr, _, high in self.steps if high]
        return (max(low) if low else None, min(high) if high else None)

    def local_slope(self):
        """The figure's slope from this threshold's steps (least squares over distinct VCRs),
        else the one given; None when neither is usable."""
        vcrs = [v for v, _, _ in self.steps]
        if len(self.steps) >= 2 and max(vcrs) - min(vcrs) >= self.width / 4:
            mean_v = sum(vcrs) / len(vcrs)
            mean_f = sum(f for _, f, _ in self.steps) / len(self.steps)
            sxx = sum((v - mean_v) ** 2 for v in vcrs)
            sxy = sum((v - mean_v) * (f - mean_f) for v, f, _ in self.steps)
            slope = sxy / sxx
        else:
            slope = self.slope
        return slope if slope is not None and slope > 0 else None

    def predicted(self):
        """VCR where the figure reaches the flip figure, from the step nearest the bracket."""
        slope = self.local_slope()
        if slope is None or not self.steps:
            return None
        low, high = self.bracket()
        centre = (low + high) / 2 if low is not None and high is not None else self.steps[-1][0]
        vcr, figure, _ = min(self.steps, key=lambda s: abs(s[0] - centre))
        return vcr + (self.flip_figure - figure) / slope

    def done(self):
        low, high = self.bracket()
        return low is not None and high is not None and abs(high - low) <= self.width * (1 + 1e-9)

    def next(self):
        """The VCR of the next conversion, or None once the bracket is closed."""
        if not self.steps:
            return self._clip(self.start)
        if self.done():
            return None
        if len(self.steps) >= self.max_steps:
            raise SearchError(self._why_open())
        low, high = self.bracket()
        if low is not None and high is not None and low > high:
            raise SearchError(f"decisions crossed by {(low - high) * 1e6:.0f} uV, over the "
                              f"{self.width * 1e6:.0f} uV accepted: a high decision at "
                              f"{high * 1e3:.4f} mV below a low one at {low * 1e3:.4f} mV")
        guess = self.predicted() if self.trusted else None
        half = self.width / 2

        # one side only: step across, by the figure or by growing steps
        if low is None or high is None:
            same = len(self.steps)
            reach = half * 2 ** (same - 1)
            if high is not None:
                vcr = high - reach if guess is None else min(guess - half, high - half)
                expected = False
            else:
                vcr = low + reach if guess is None else max(guess + half, low + half)
                expected = True
            vcr = self._clip(vcr)
            if any(abs(vcr - v) < 1e-9 for v, _, _ in self.steps):
                raise SearchError(self._why_open())
            self._expected = expected if guess is not None else None
            return vcr

        # both sides: close on the figure's guess while it holds, else bisect
        if guess is not None and low < guess < high:
            below = min(guess - half, high - self.width)
            above = max(guess + half, low + self.width)
            if below <= low:
                below = None
            if above >= high:
                above = None
            options = []
            if below is not None:
                options.append((high - below, below, False))
            if above is not None:
                options.append((above - low, above, True))
            if options:
                _, vcr, expected = min(options)
                self._expected = expected
                return vcr
        return (low + high) / 2

    def _why_open(self):
        low, high = self.bracket()
        if low is None or high is None:
            side = "high" if low is None else "low"
            return (f"no bracket: every one of {len(self.steps)} conversions decided {side}, the "
                    f"threshold lies beyond +-1 count or the decisions do not follow VCR")
        return (f"the bracket is still {abs(high - low) * 1e6:.0f} uV wide after "
                f"{len(self.steps)} conversions (at most {self.width * 1e6:.0f} uV)")

    def flip_figure_seen(self):
        """The figure at the flip, from the two steps that close the bracket."""
        low, high = self.bracket()
        at_low = [f for v, f, h in self.steps if not h and v == low]
        at_high = [f for v, f, h in self.steps if h and v == high]
        return (at_low[-1] + at_high[-1]) / 2

    def result(self):
        """(flip, low, high, crossed): the final bracket and whether a high decision lies below a
        low one (the decisions then depend on more than VCR). A bracket wider than the width
        accepted, or none, is an error."""
        low, high = self.bracket()
        if low is None or high is None or not self.done():
            raise SearchError(self._why_open())
        return (low + high) / 2, low, high, low > high


def threshold_error(low, high, step):
    """The signed error at the column node of the bracket's edge farther from the ideal level
    a/2, in volts, positive for a threshold that sits high."""
    _finite(low, high, step)
    ideal = step / 2
    return max(low - ideal, high - ideal, key=abs)


def summarise(errors):
    """From one sample's signed errors {k: e_k}: the worst magnitude, its k and the mean (the
    common part, mostly the comparator's offset)."""
    if not errors:
        raise SearchError("no threshold errors")
    for value in errors.values():
        _finite(value)
    worst_k = max(errors, key=lambda k: abs(errors[k]))
    return {"worst": abs(errors[worst_k]), "worst_k": worst_k, "mean": sum(errors.values()) / len(errors)}
