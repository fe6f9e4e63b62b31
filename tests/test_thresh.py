"""Tests of the thresh bench's own pieces (hwmeas.thresh): trial order, decisive trial, the
figure read from the latch outputs, edge times."""

import numpy as np
import pytest

from hwmeas.search import SearchError
from hwmeas.thresh import decisive_trial, edge_time, figure_at, trial_codes


def test_trial_order_follows_the_sar():
    assert trial_codes(16) == [16]
    assert trial_codes(0) == [16, 8, 4, 2, 1]
    assert trial_codes(5) == [16, 8, 4, 6, 5]
    assert trial_codes(15) == [16, 8, 12, 14, 15]


def test_every_threshold_is_tried_on_the_way_to_the_count_below_it():
    for k in range(1, 17):
        j = decisive_trial(k)
        assert trial_codes(k - 1)[j] == k
    assert decisive_trial(16) == 0
    assert decisive_trial(8) == 1
    assert decisive_trial(1) == 4


def test_edge_times_start_half_a_period_in():
    assert edge_time(1, 4e-6) == pytest.approx(2e-6)
    assert edge_time(69, 1e-6) == pytest.approx(68.5e-6)


def ramp(sign):
    t = np.linspace(0, 100e-9, 1001)
    cm = np.clip((t - 10e-9) * 1e7, 0, None)      # common mode rises 10 mV/ns from 10 ns
    diff = sign * 1e-3 * (t / 100e-9)             # differential grows slowly
    return t, cm + diff / 2, cm - diff / 2


@pytest.mark.parametrize("sign", [+1, -1])
def test_figure_is_the_differential_where_the_common_mode_crosses(sign):
    t, high, low = ramp(sign)
    # the common mode reaches 0.1 V at 20 ns, where the differential is 0.2 mV
    f = figure_at(t, high, low, 0.0, 100e-9, level=0.1)
    assert f == pytest.approx(sign * 0.2e-3, rel=1e-3)
    # swapping the outputs swaps the sign
    assert figure_at(t, low, high, 0.0, 100e-9, level=0.1) == pytest.approx(-f)


def test_figure_without_a_crossing_fails():
    t, high, low = ramp(+1)
    with pytest.raises(SearchError, match="never rose"):
        figure_at(t, high, low, 0.0, 100e-9, level=5.0)
    with pytest.raises(SearchError, match="too few"):
        figure_at(t, high, low, 200e-9, 300e-9)


def test_search_all_advances_once_a_threshold_and_finds_each_flip(monkeypatch):
    # a noiseless stand-in: threshold k flips at VCR = 12 mV + 0.1 mV k, the latch 0.3 mV off
    # the figure's zero, and the figure 5.5 times the input
    import hwmeas.thresh as thresh

    calls = []

    def convert(session, m, k, vcr, advance, vdd, first):
        calls.append((m, k, advance, first))
        flip = 0.012 + 1e-4 * k
        figure = 5.5 * (vcr - flip + 0.3e-3)
        return (k if vcr > flip else k - 1), figure, None

    monkeypatch.setattr(thresh, "convert", convert)
    monkeypatch.setattr(thresh, "swing_at", lambda session, time, m: 0.0)
    searches, swing, conversions = thresh.search_all(None, 1.8, 0.024)
    assert conversions == len(calls) <= 16 * 4
    assert [m for m, _, _, _ in calls] == list(range(conversions))
    assert [first for _, _, _, first in calls] == [True] + [False] * (conversions - 1)
    for k in range(1, 17):
        mine = [advance for _, kk, advance, _ in calls if kk == k]
        assert mine == [k > 1] + [False] * (len(mine) - 1)
        _, low, high, crossed = searches[k].result()
        assert low < 0.012 + 1e-4 * k < high and high - low <= 0.5e-3 and not crossed
    assert set(swing) == {0, 15}
