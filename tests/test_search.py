"""Tests of the threshold search with known answers."""

import math

import pytest

from hwmeas.search import Search, SearchError, summarise, threshold_error

STEP = 0.024    # one count at 0.45 V, about 24 mV
WIDTH = 0.5e-3


def comparator(flip, gain=5.5, latch=0.0, bend=0.0):
    """A noiseless comparator: the figure is gain times the input at the pair (plus a bend for
    a non-linear figure) and the decision flips where the figure passes latch, so the figure's
    own zero misses the latch's offset. The decision flips at VCR = flip."""

    def convert(vcr):
        x = vcr - flip
        figure = gain * x + bend * gain * x * abs(x) / 1e-3 + latch
        return figure, figure > latch

    return convert


def search_one(convert, **settings):
    search = Search(STEP, **settings)
    count = 0
    while (vcr := search.next()) is not None:
        search.add(vcr, *convert(vcr))
        count += 1
    return search, count


def closes_on(search, flip):
    _, low, high, crossed = search.result()
    assert not crossed
    assert low <= flip <= high
    assert high - low <= WIDTH * (1 + 1e-9)


@pytest.mark.parametrize("offset", [0.0031, -0.0047, 0.0, 0.0112, -0.0119])
def test_closes_a_bracket_on_a_known_flip(offset):
    flip = STEP / 2 + offset
    search, count = search_one(comparator(flip))
    closes_on(search, flip)
    assert count <= 9


def test_latch_offset_that_the_figure_misses():
    # the decision flips 1.2 mV (input) away from the figure's zero
    flip = STEP / 2 + 0.0004
    convert = comparator(flip, latch=5.5 * 1.2e-3)
    search, _ = search_one(convert)
    closes_on(search, flip)
    # told the flip figure, the next threshold needs three conversions at most
    learnt = search.flip_figure_seen()
    assert learnt == pytest.approx(5.5 * 1.2e-3, abs=5.5 * WIDTH)
    again, count = search_one(convert, start=search.result()[0] + 0.8e-3, slope=search.local_slope(),
                              flip_figure=learnt)
    closes_on(again, flip)
    assert count <= 3


@pytest.mark.parametrize("bend", [0.3, -0.2])
def test_non_linear_figure(bend):
    flip = STEP / 2 - 0.0021
    search, count = search_one(comparator(flip, bend=bend), slope=5.5)
    closes_on(search, flip)
    assert count <= 9


def test_neighbour_start_saves_conversions():
    flip = STEP / 2 + 0.0023
    _, cold = search_one(comparator(flip))
    _, warm = search_one(comparator(flip), start=flip + 0.0003, slope=5.5)
    assert warm <= 3 < cold


def test_wrong_slope_from_the_run_still_closes():
    # a slope twice too high puts the figure's guess at half the distance
    flip = STEP / 2 + 0.004
    search, _ = search_one(comparator(flip, gain=5.5), slope=11.0)
    closes_on(search, flip)


def test_worse_edge_is_reported_in_both_orders():
    ideal = STEP / 2
    # bracket above the ideal level: the higher edge is farther
    assert threshold_error(ideal + 1.0e-3, ideal + 1.4e-3, STEP) == pytest.approx(1.4e-3)
    # below it: the lower edge, with its sign
    assert threshold_error(ideal - 1.4e-3, ideal - 1.0e-3, STEP) == pytest.approx(-1.4e-3)
    # straddling it: the edge farther away, either side
    assert threshold_error(ideal - 0.1e-3, ideal + 0.3e-3, STEP) == pytest.approx(0.3e-3)
    assert threshold_error(ideal - 0.3e-3, ideal + 0.1e-3, STEP) == pytest.approx(-0.3e-3)
    # a factor of 2 in the ideal level shows
    assert threshold_error(STEP, STEP, STEP) == pytest.approx(STEP / 2)


def test_summary_picks_the_worst_in_both_orders():
    assert summarise({1: 0.001, 2: -0.003, 3: 0.002}) == pytest.approx(
        {"worst": 0.003, "worst_k": 2, "mean": 0.0})
    assert summarise({1: 0.003, 2: -0.001, 3: -0.002})["worst_k"] == 1
    assert summarise({1: -0.002, 2: 0.0025})["worst"] == pytest.approx(0.0025)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1e-3", True])
def test_garbled_inputs_fail(value):
    search = Search(STEP)
    with pytest.raises(SearchError):
        search.add(value, 0.0, True)
    with pytest.raises(SearchError):
        search.add(0.01, value, True)
    with pytest.raises(SearchError):
        summarise({1: value})
    with pytest.raises(SearchError):
        threshold_error(value, 0.01, STEP)


def test_decision_must_be_a_bool():
    with pytest.raises(SearchError):
        Search(STEP).add(0.01, 0.0, 1)


def test_missing_inputs_fail():
    with pytest.raises(SearchError, match="no threshold"):
        summarise({})
    with pytest.raises(SearchError, match="no bracket"):
        Search(STEP).result()


def test_steps_stay_within_one_count_and_a_far_threshold_fails():
    search = Search(STEP)
    with pytest.raises(SearchError, match="outside"):
        search.add(1.5 * STEP, 0.0, True)
    convert = comparator(STEP * 1.5)
    with pytest.raises(SearchError, match="no bracket"):
        while (vcr := search.next()) is not None:
            assert abs(vcr) <= STEP * (1 + 1e-9)
            search.add(vcr, *convert(vcr))


def test_bracket_that_never_closes_fails():
    # a flat figure gives no guess, and a flip near +1 count needs more than eight conversions
    search = Search(STEP, max_steps=8)
    with pytest.raises(SearchError, match="still"):
        while (vcr := search.next()) is not None:
            search.add(vcr, 0.0, vcr > 0.0237)


def test_alternating_decisions_fail():
    # within 1 mV of 13 mV the decisions alternate, whatever VCR
    search = Search(STEP)
    parity = [False]

    def decide(vcr):
        if abs(vcr - 0.013) > 1e-3:
            return vcr > 0.013
        parity[0] = not parity[0]
        return parity[0]

    with pytest.raises(SearchError, match="crossed|still"):
        for vcr in (0.0121, 0.0128):
            search.add(vcr, 5.5 * (vcr - 0.013), decide(vcr))
        while (vcr := search.next()) is not None:
            search.add(vcr, 5.5 * (vcr - 0.013), decide(vcr))


def test_result_of_an_open_bracket_fails():
    search = Search(STEP)
    search.add(0.010, -1e-3, False)
    search.add(0.014, 1e-3, True)
    with pytest.raises(SearchError, match="still 4000 uV"):
        search.result()


def test_crossed_decisions_within_the_width_are_flagged():
    search = Search(STEP)
    search.add(0.0123, 1e-3, False)
    search.add(0.0121, -1e-3, True)
    assert search.next() is None
    flip, low, high, crossed = search.result()
    assert crossed and low == 0.0123 and high == 0.0121


def test_crossed_decisions_wider_than_the_width_fail():
    search = Search(STEP)
    search.add(0.0130, 1e-3, False)
    search.add(0.0120, -1e-3, True)
    with pytest.raises(SearchError, match="crossed"):
        search.next()
