"""Tests of the threshold search (hwmeas.search): known answers, both orders, bad inputs."""

import math

import pytest

from hwmeas.search import Search, SearchError, secant, summarise, threshold_error

STEP = 0.024  # one count at 0.45 V, about 24 mV (the plan, section Budgets)


def comparator(offset, gain=1.0):
    """A noiseless comparator on the column node: the figure is the input-referred differential
    times a gain, and the decision is its sign. The flip lies at VCR = STEP/2 + offset."""

    def convert(vcr):
        f = gain * (vcr - (STEP / 2 + offset))
        return f, f > 0

    return convert


def run(search, convert, n):
    for _ in range(n):
        vcr = search.next()
        f, high = convert(vcr)
        search.add(vcr, f, high)
    return search.result()


@pytest.mark.parametrize("offset", [0.0031, -0.0047, 0.0, 0.0112])
def test_finds_a_known_flip_within_resolution(offset):
    flip, width, crossed = run(Search(STEP), comparator(offset), 5)
    assert not crossed
    assert abs(flip - (STEP / 2 + offset)) <= width / 2 + 1e-9
    assert width < 100e-6
    assert threshold_error(flip, STEP) == pytest.approx(offset, abs=50e-6)


def test_sign_of_error_follows_the_threshold():
    # A threshold above the ideal half-count level gives a positive error, below it a negative one.
    up, _, _ = run(Search(STEP), comparator(+0.002), 5)
    down, _, _ = run(Search(STEP), comparator(-0.002), 5)
    assert threshold_error(up, STEP) == pytest.approx(+0.002, abs=50e-6)
    assert threshold_error(down, STEP) == pytest.approx(-0.002, abs=50e-6)


def test_a_gain_unlike_one_still_converges_by_secant():
    # A figure 7 times the input differential: the secant steps correct the first guess.
    flip, width, _ = run(Search(STEP, figure_steps=3), comparator(0.003, gain=7.0), 5)
    assert abs(flip - (STEP / 2 + 0.003)) < 60e-6


def test_ideal_error_is_half_a_count_off_if_step_were_doubled():
    # Catches a factor of 2 in the ideal level: with a = STEP the ideal flip is STEP/2, not STEP.
    assert threshold_error(STEP / 2, STEP) == 0
    assert threshold_error(STEP, STEP) == pytest.approx(STEP / 2)


def test_first_step_is_the_ideal_level():
    assert Search(STEP).first() == pytest.approx(0.012)


def test_secant_root():
    assert secant(0.0, -1.0, 2.0, 1.0) == pytest.approx(1.0)
    assert secant(2.0, 1.0, 0.0, -1.0) == pytest.approx(1.0)
    with pytest.raises(SearchError):
        secant(0.0, 1.0, 1.0, 1.0)


def test_steps_stay_within_one_count():
    search = Search(STEP)
    with pytest.raises(SearchError, match="outside"):
        search.add(1.5 * STEP, 0.0, True)
    # A threshold beyond +-1 count: every decision is the same, so no result.
    convert = comparator(0.05)
    for _ in range(5):
        vcr = search.next()
        assert abs(vcr) <= STEP * (1 + 1e-9)
        search.add(vcr, *convert(vcr))
    with pytest.raises(SearchError, match="no bracket"):
        search.result()


@pytest.mark.parametrize("order", [+1, -1])
def test_crossed_decisions_give_the_band_between_them(order):
    # A high decision at 10 mV below a low one at 12 mV (history-dependent decisions): the flip
    # is the band's midpoint, 11 mV, its width 2 mV, and the result says the decisions crossed.
    search = Search(STEP)
    steps = [(0.010, 1.0, True), (0.012, -1.0, False)][::order]
    for step in steps:
        search.add(*step)
    flip, width, crossed = search.result()
    assert crossed
    assert flip == pytest.approx(0.011)
    assert width == pytest.approx(0.002)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "1.0"])
def test_garbled_values_fail(bad):
    search = Search(STEP)
    with pytest.raises(SearchError):
        search.add(bad, 0.0, True)
    with pytest.raises(SearchError):
        threshold_error(bad, STEP)


def test_summary_picks_the_worst_magnitude_in_both_orders():
    a = {1: 0.001, 2: -0.004, 3: 0.002}
    b = {3: 0.002, 2: -0.004, 1: 0.001}
    for errors in (a, b):
        found = summarise(errors)
        assert found["worst"] == pytest.approx(0.004)
        assert found["worst_k"] == 2
        assert found["mean"] == pytest.approx(-1e-3 / 3)
    assert summarise({1: 0.003, 2: -0.001})["worst_k"] == 1
    assert summarise({2: -0.001, 1: 0.003})["worst_k"] == 1


def test_summary_of_nothing_fails():
    with pytest.raises(SearchError):
        summarise({})
    with pytest.raises(SearchError):
        summarise({1: math.nan})


@pytest.mark.parametrize("latch", [+0.0003, -0.0003, +0.00005])
def test_a_figure_whose_zero_misses_the_flip_still_brackets(latch):
    # The figure crosses zero `latch` away from where the decision flips (a latch offset the
    # figure does not see): five steps must still bracket the flip.
    flip_at = STEP / 2 + 0.002

    def convert(vcr):
        return 6.0 * (vcr - (flip_at + latch)), vcr > flip_at

    flip, width, _ = run(Search(STEP, slope=6.0), convert, 5)
    assert abs(flip - flip_at) <= width / 2 + 1e-9
    assert width < 0.5e-3


@pytest.mark.parametrize("latch", [+0.0009, -0.0009, +0.0001, -0.0001])
def test_four_steps_bracket_as_thresh_runs_them(latch):
    # thresh's settings: four conversions, a figure of gain 10 guessed as 10, confirming steps
    # of 0.3 mV; a latch offset up to about a millivolt still gives a bracket.
    flip_at = STEP / 2 + 0.0015

    def convert(vcr):
        return 10.0 * (vcr - (flip_at + latch)), vcr > flip_at

    flip, width, _ = run(Search(STEP, slope=10.0, confirm=0.3e-3), convert, 4)
    assert abs(flip - flip_at) <= width / 2 + 1e-9
    assert width <= 1.2e-3 + 1e-9


@pytest.mark.parametrize("latch", [+0.0013, -0.0013, +0.0024, -0.0024])
def test_five_steps_bracket_a_decision_far_from_the_figure(latch):
    # thresh's settings: five conversions, confirming steps of 0.5 mV then 2 mV; the decision
    # lying 1.3 or 2.4 mV from the figure's zero (seen in the first sign-off run) still brackets.
    flip_at = STEP / 2 + 0.0015

    def convert(vcr):
        return 10.0 * (vcr - (flip_at + latch)), vcr > flip_at

    flip, width, crossed = run(Search(STEP, slope=10.0, confirm=0.5e-3), convert, 5)
    assert not crossed
    assert abs(flip - flip_at) <= width / 2 + 1e-9
    assert width <= 1.0e-3 + 1e-9
