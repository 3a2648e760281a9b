"""Divider count check tests"""

import numpy as np
import pytest

from sukvane import divcount
from sukvane.benches import div as div_bench
from sukvane.measure import MeasureError

VDD = 1.8
PERIOD = 1e-9
EDGE = 50e-12
DELAY = 120e-12


def wave(time, transitions, vdd=VDD):
    """Waveform with linear edges from (time, level) transitions, starting low."""
    points_t, points_v, level = [time[0]], [0.0], 0.0
    for moment, new in transitions:
        points_t += [moment, moment + EDGE]
        points_v += [level, new * vdd]
        level = new * vdd
    points_t.append(time[-1] + 1)
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def run(ratio, cycles=160, skip_at=None, quarter=4, swing=1.0):
    """Clock, divider output and div4 output of an ideal divider by ratio.

    skip_at drops that clock rise from the divider's count, and swing scales
    the divider output's amplitude."""
    time = np.arange(0, cycles * PERIOD, PERIOD / 40)
    clock = wave(time, [(k * PERIOD + offset, level) for k in range(cycles)
                        for offset, level in ((0.0, 1), (PERIOD / 2, 0))])
    divided_edges, quarter_edges, count, state, fb_rises = [], [], 0, 0, 0
    for k in range(cycles):
        if k == skip_at:
            continue
        if count % ratio == 0:
            divided_edges.append((k * PERIOD + DELAY, 1))
            fb_rises += 1
            if fb_rises % (quarter // 2) == 0:
                state ^= 1
                quarter_edges.append((k * PERIOD + 2 * DELAY, state))
        elif count % ratio == ratio // 2:
            divided_edges.append((k * PERIOD + DELAY, 0))
        count += 1
    divided = wave(time, divided_edges) * swing
    return time, clock, divided, wave(time, quarter_edges)


# full_swing_rises and clock_mhz

def test_full_swing_rises_of_a_known_clock():
    print("checking edges of a 1 GHz clock")
    time, clock, _, _ = run(6, cycles=10)
    rises = divcount.full_swing_rises(time, clock, 0.2 * VDD, 0.8 * VDD)
    assert rises.size == 10
    assert rises[3] == pytest.approx(3 * PERIOD + 0.8 * EDGE, abs=1e-13)
    assert divcount.clock_mhz(time, clock, VDD) == pytest.approx(1000.0, rel=1e-6)


def test_full_swing_rises_ignores_a_half_swing():
    time = np.linspace(0, 4e-9, 401)
    value = VDD * (0.5 + 0.2 * np.sin(2 * np.pi * time / 1e-9))
    assert divcount.full_swing_rises(time, value, 0.2 * VDD, 0.8 * VDD).size == 0


@pytest.mark.parametrize("time, value, low, high", [
    ([0, 1e-9], [0, 1.8], 1.4, 0.4),
    ([0, 1e-9, 2e-9], [0, float("nan"), 1.8], 0.4, 1.4),
    ([0, 1e-9], [0], 0.4, 1.4),
    (None, [0, 1.8], 0.4, 1.4),
])
def test_full_swing_rises_bad_input_fails(time, value, low, high):
    with pytest.raises(MeasureError):
        divcount.full_swing_rises(time, value, low, high)


# counts_right

@pytest.mark.parametrize("ratio", [6, 7, 8])
def test_right_count_at_every_ratio(ratio):
    print(f"checking an ideal divider by {ratio}")
    assert divcount.counts_right(*run(ratio), ratio, VDD)


def test_wrong_ratio_is_a_miss_either_way():
    assert not divcount.counts_right(*run(7), 8, VDD)
    assert not divcount.counts_right(*run(8), 7, VDD)


def test_one_skipped_clock_is_a_miss():
    assert not divcount.counts_right(*run(8, skip_at=100), 8, VDD)


def test_skipped_clock_during_start_up_is_ignored():
    assert divcount.counts_right(*run(8, skip_at=3), 8, VDD)


def test_output_without_full_swing_is_a_miss():
    assert not divcount.counts_right(*run(6, swing=0.7), 6, VDD)


def test_div4_dividing_by_two_is_a_miss():
    assert not divcount.counts_right(*run(6, quarter=2), 6, VDD)


def test_run_too_short_is_a_miss():
    assert not divcount.counts_right(*run(8, cycles=60), 8, VDD)


@pytest.mark.parametrize("ratio", [1, 7.0, True, "8"])
def test_bad_ratio_fails(ratio):
    with pytest.raises(MeasureError):
        divcount.counts_right(*run(8, cycles=20), ratio, VDD)


# highest_working

def test_highest_working_stops_at_the_first_miss_in_any_order():
    print("checking the highest working clock")
    results = {500.0: True, 700.0: False, 600.0: True, 800.0: True}
    assert divcount.highest_working(results) == 600.0
    assert divcount.highest_working(dict(reversed(list(results.items())))) == 600.0
    assert divcount.highest_working({500.0: True, 600.0: True}) == 600.0


def test_highest_working_with_no_working_clock_fails():
    with pytest.raises(MeasureError):
        divcount.highest_working({500.0: False, 600.0: True})
    with pytest.raises(MeasureError):
        divcount.highest_working({})


# bench figures

def test_figures_take_the_least_ratio():
    print("checking the divider figures")
    results = {6: {400.0: True, 1700.0: True, 1785.0: False},
               7: {400.0: True, 420.0: False, 1700.0: False},
               8: {400.0: True, 1700.0: True, 3100.0: True}}
    assert div_bench.figures(results) == {"max_clock_mhz": 400.0, "max_clock_n6_mhz": 1700.0,
                                          "max_clock_n7_mhz": 400.0, "max_clock_n8_mhz": 3100.0}


@pytest.mark.parametrize("results", [
    {6: {400.0: True, 1700.0: True}, 8: {400.0: True, 3100.0: True}},
    {ratio: {400.0: True, 1500.0: False} for ratio in (6, 7, 8)},
    {ratio: {400.0: True, 1700.0: True, 2040.0: False} for ratio in (6, 7, 8)},
    {ratio: {400.0: True, 1700.0: True} for ratio in (6, 7, 8)},
])
def test_figures_reject_a_sweep_that_shows_no_limit(results):
    with pytest.raises(MeasureError):
        div_bench.figures(results)
