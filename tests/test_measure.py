"""Waveform measurement tests"""

import numpy as np
import pytest

from sukvane.measure import (LockResult, MeasureError, band_figures, crossings, frequency,
                             lock_decision, phase_offsets)

PS = 1e-12
NS = 1e-9


def sine(freq, delay, stop, step=1 * PS):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * freq * (time - delay))


def trapezoid(edges, vdd=1.8, transition=50 * PS, stop=None):
    """Clock that starts low and toggles at each edge time, with linear transitions centred there."""
    time, value, level = [0.0], [0.0], 0.0
    for edge in edges:
        time += [edge - transition / 2, edge + transition / 2]
        value += [level, vdd - level]
        level = vdd - level
    time.append(stop if stop is not None else edges[-1] + 1 * NS)
    value.append(level)
    return np.array(time), np.array(value)


# crossings

def test_crossings_sine_edges():
    time, value = sine(1e9, 0.2 * NS, 3 * NS)
    assert crossings(time, value, 0.0, "rise") == pytest.approx([0.2 * NS, 1.2 * NS, 2.2 * NS], abs=0.01 * PS)
    assert crossings(time, value, 0.0, "fall") == pytest.approx([0.7 * NS, 1.7 * NS, 2.7 * NS], abs=0.01 * PS)


def test_crossings_level_moves_edges_apart():
    time, value = sine(1e9, 0.2 * NS, 1.1 * NS)
    shift = np.arcsin(0.5) / (2 * np.pi * 1e9)
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.2 * NS + shift], abs=0.01 * PS)
    assert crossings(time, value, 0.5, "fall") == pytest.approx([0.7 * NS - shift], abs=0.01 * PS)


def test_crossings_interpolate_between_samples():
    time, value = trapezoid([1 * NS, 2 * NS], transition=100 * PS)
    assert crossings(time, value, 0.45, "rise") == pytest.approx([0.975 * NS], abs=1e-6 * PS)
    assert crossings(time, value, 0.45, "fall") == pytest.approx([2.025 * NS], abs=1e-6 * PS)


def test_crossings_none_found():
    time, value = trapezoid([1 * NS])
    assert crossings(time, value, 0.9, "fall").size == 0


@pytest.mark.parametrize("edge", ["up", "RISE", "", None, "both"])
def test_crossings_rejects_edge(edge):
    time, value = trapezoid([1 * NS])
    with pytest.raises(MeasureError):
        crossings(time, value, 0.9, edge)


@pytest.mark.parametrize("time, value", [
    (None, [0, 1]),
    ([0, 1], None),
    ([], []),
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 1], [0, 1, 0]),
    ([0, 1, 2], [0, np.nan, 0]),
    ([0, 1, np.inf], [0, 1, 0]),
    (["0", "x", "2"], [0, 1, 0]),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]]),
    ([0], [1]),
])
def test_crossings_rejects_bad_waveform(time, value):
    with pytest.raises(MeasureError):
        crossings(time, value, 0.5, "rise")


def test_crossings_rejects_bad_level():
    time, value = trapezoid([1 * NS])
    for level in (None, "half", np.nan):
        with pytest.raises(MeasureError):
            crossings(time, value, level, "rise")


# frequency

def test_frequency_of_sine():
    time, value = sine(700e6, 0.3 * NS, 20 * NS)
    assert frequency(time, value, 0.0, 10) == pytest.approx(700e6, rel=1e-5)


def test_frequency_uses_last_periods():
    # Four 2 ns periods, then two 1 ns periods
    rises = [1, 3, 5, 7, 9, 10, 11]
    edges = sorted([r * NS for r in rises] + [r * NS + 0.25 * NS for r in rises])
    time, value = trapezoid(edges, transition=20 * PS)
    assert frequency(time, value, 0.9, 2) == pytest.approx(1e9, rel=1e-9)
    assert frequency(time, value, 0.9, 4) == pytest.approx(4 / (6 * NS), rel=1e-9)
    assert frequency(time, value, 0.9, 6) == pytest.approx(6 / (10 * NS), rel=1e-9)


def test_frequency_needs_enough_edges():
    edges = [1 * NS, 1.5 * NS, 2 * NS, 2.5 * NS, 3 * NS, 3.5 * NS]
    time, value = trapezoid(edges)
    assert frequency(time, value, 0.9, 2) == pytest.approx(1e9, rel=1e-9)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.9, 3)


@pytest.mark.parametrize("periods", [0, -1, 1.5, "2", None, True])
def test_frequency_rejects_periods(periods):
    time, value = sine(1e9, 0, 10 * NS)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.0, periods)


def test_frequency_rejects_garbled_time():
    time, value = sine(1e9, 0, 10 * NS)
    time[50] = time[40]
    with pytest.raises(MeasureError):
        frequency(time, value, 0.0, 2)


# phase_offsets

REF = np.arange(10) * 1.25 * NS + 2 * NS


@pytest.mark.parametrize("shift", [200 * PS, -200 * PS, 0.0, 500 * PS, -600 * PS])
def test_phase_offsets_sign(shift):
    ref, offsets = phase_offsets(REF, REF + shift)
    assert ref == pytest.approx(REF)
    assert offsets == pytest.approx(np.full(REF.size, shift), abs=1e-6 * PS)


def test_phase_offsets_from_waveforms():
    # Feedback lags the reference by 200 ps
    ref_time, ref_value = sine(800e6, 0.1 * NS, 10 * NS)
    fb_time, fb_value = sine(800e6, 0.3 * NS, 10 * NS)
    ref, offsets = phase_offsets(crossings(ref_time, ref_value, 0, "rise"),
                                 crossings(fb_time, fb_value, 0, "rise"))
    assert ref.size == 8
    assert offsets == pytest.approx(np.full(8, 200 * PS), abs=0.01 * PS)


def test_phase_offsets_pick_nearest_edge():
    fb = np.array([1.9, 3.45, 4.4, 10.0]) * NS
    ref, offsets = phase_offsets(np.array([2.0, 3.25, 4.5]) * NS, fb)
    assert offsets == pytest.approx(np.array([-0.1, 0.2, -0.1]) * NS, abs=1e-6 * PS)

    # Edges beyond either end still take the closest one
    ref, offsets = phase_offsets(np.array([0.5, 12.0]) * NS, fb)
    assert offsets == pytest.approx(np.array([1.4, -2.0]) * NS, abs=1e-6 * PS)


@pytest.mark.parametrize("ref, fb", [
    ([], REF), (REF, []), (None, REF), (REF, None),
    (REF[::-1], REF), (REF, REF[::-1]), ([1e-9, np.nan], REF), (REF, "edges"),
])
def test_phase_offsets_rejects(ref, fb):
    with pytest.raises(MeasureError):
        phase_offsets(ref, fb)


# band_figures

def linear_band(f_at_low, f_at_high, low=0.5, high=1.3, extend=0.3):
    """Tuning curve that runs past the window on both sides, in Hz."""
    control = np.round(np.arange(low - extend, high + extend + 0.025, 0.05), 9)
    slope = (f_at_high - f_at_low) / (high - low)
    return control, (f_at_low + slope * (control - low)) * 1e6


@pytest.mark.parametrize("falling", [False, True])
@pytest.mark.parametrize("reverse", [False, True])
def test_band_figures_two_bands(falling, reverse):
    # Band a spans 500 to 800 MHz, band b 700 to 1100 MHz inside the window
    a = (500, 800) if not falling else (800, 500)
    b = (700, 1100) if not falling else (1100, 700)
    curves = {"a": linear_band(*a), "b": linear_band(*b)}
    if reverse:
        curves = dict(reversed(list(curves.items())))
    result = band_figures(curves)
    assert result["f_low"] == pytest.approx(500e6)
    assert result["f_high"] == pytest.approx(1100e6)
    assert result["overlap_pct"] == pytest.approx(100 / 3)


@pytest.mark.parametrize("narrow_first", [False, True])
@pytest.mark.parametrize("falling", [False, True])
def test_band_figures_narrower_band_sets_overlap(narrow_first, falling):
    # Overlap 100 MHz against spans of 400 and 200 MHz
    wide, narrow = (500, 900), (800, 1000)
    if narrow_first:
        wide, narrow = (700, 1100), (600, 800)
    if falling:
        wide, narrow = wide[::-1], narrow[::-1]
    curves = {"narrow": linear_band(*narrow), "wide": linear_band(*wide)}
    assert band_figures(curves)["overlap_pct"] == pytest.approx(50.0)
    curves = {"wide": linear_band(*wide), "narrow": linear_band(*narrow)}
    assert band_figures(curves)["overlap_pct"] == pytest.approx(50.0)


@pytest.mark.parametrize("upper_pair_worse", [False, True])
def test_band_figures_least_adjacent_overlap(upper_pair_worse):
    # Bands lo and hi never overlap, but they are not adjacent
    if upper_pair_worse:
        spans = {"lo": (500, 800), "mid": (700, 1000), "hi": (950, 1250)}
        expected = 50 / 3
    else:
        spans = {"lo": (500, 800), "mid": (780, 1080), "hi": (950, 1250)}
        expected = 20 / 3
    for order in (["lo", "mid", "hi"], ["hi", "lo", "mid"], ["mid", "hi", "lo"]):
        result = band_figures({name: linear_band(*spans[name]) for name in order})
        assert result["overlap_pct"] == pytest.approx(expected)
        assert result["f_low"] == pytest.approx(500e6)
        assert result["f_high"] == pytest.approx(1250e6)


def test_band_figures_gap_is_negative():
    result = band_figures({"a": linear_band(700, 800), "b": linear_band(500, 600)})
    assert result["overlap_pct"] == pytest.approx(-100.0)


def test_band_figures_uses_window_only():
    # A step outside the window must not count
    control, freq = linear_band(500, 800)
    freq[control < 0.5] = 100e6
    freq[control > 1.3] = 2000e6
    result = band_figures({"a": (control, freq), "b": linear_band(700, 1100)})
    assert result["f_low"] == pytest.approx(500e6)
    assert result["f_high"] == pytest.approx(1100e6)

    # A narrower window shrinks both spans
    result = band_figures({"a": linear_band(500, 800), "b": linear_band(700, 1100)}, low=0.9, high=1.3)
    assert result["f_low"] == pytest.approx(650e6)
    assert result["f_high"] == pytest.approx(1100e6)
    assert result["overlap_pct"] == pytest.approx(-100 * 100 / 150)


@pytest.mark.parametrize("curves", [
    {},
    {"a": linear_band(500, 800)},
    {"a": linear_band(500, 800), "b": ([0.1, 0.2, 1.0], [1e8, 2e8, 3e8])},
    {"a": linear_band(500, 800), "b": ([0.6, 0.9], [1e8])},
    {"a": linear_band(500, 800), "b": ([0.6, 0.9], [1e8, np.nan])},
    {"a": linear_band(500, 800), "b": None},
    {"a": linear_band(500, 800), "b": ([0.6, 0.9], ["x", "y"])},
    {"a": linear_band(500, 800), "b": linear_band(600, 600)},
    [linear_band(500, 800), linear_band(700, 1100)],
])
def test_band_figures_rejects(curves):
    with pytest.raises(MeasureError):
        band_figures(curves)


# lock_decision

PERIOD = 10 * NS
T_END = 3000 * NS
VDD = 1.8


def lock_case(spike_at=None, spike=0.0, handover_at=1000 * NS, lc_start=0.0, lc_end=VDD):
    """Reference edges every 10 ns with 120 ps offsets in lock and one spike."""
    ref = np.arange(5 * NS, T_END, PERIOD)
    offsets = np.where(ref < 1500 * NS, 3 * NS * np.exp(-ref / (300 * NS)), 0) + 120 * PS
    if spike_at is not None:
        offsets[np.argmin(np.abs(ref - spike_at))] += spike
    lc_time = np.array([0, handover_at - 1 * NS, handover_at + 1 * NS, T_END - 1 * NS, T_END])
    lc_value = np.array([lc_start, lc_start, VDD, VDD, lc_end])
    return ref, offsets, lc_time, lc_value


def decide(ref, offsets, lc_time, lc_value, f_out=800e6, **options):
    return lock_decision(ref, offsets, lc_time, lc_value, VDD, f_out, 800e6, T_END, **options)


def test_lock_clean():
    result = decide(*lock_case())
    assert isinstance(result, LockResult)
    assert result.locked
    assert result.started_coarse
    assert result.handovers == 1
    assert result.window_count == 30
    assert result.final_offset == pytest.approx(120 * PS)
    assert result.worst_deviation == pytest.approx(0, abs=1e-6 * PS)
    assert result.frequency_error == pytest.approx(0)


@pytest.mark.parametrize("spike_at", [2705 * NS, 2995 * NS, 2850 * NS])
@pytest.mark.parametrize("spike", [30 * PS, -30 * PS])
def test_lock_worst_deviation_anywhere_in_window(spike_at, spike):
    result = decide(*lock_case(spike_at, spike))
    final = 120 * PS + spike / 30
    assert result.final_offset == pytest.approx(final, rel=1e-9)
    assert result.worst_deviation == pytest.approx(abs(spike) * 29 / 30, rel=1e-9)
    assert result.locked


@pytest.mark.parametrize("spike_at", [2705 * NS, 2995 * NS])
@pytest.mark.parametrize("spike", [60 * PS, -60 * PS])
def test_lock_large_deviation_fails(spike_at, spike):
    result = decide(*lock_case(spike_at, spike))
    assert result.worst_deviation == pytest.approx(58 * PS, rel=1e-9)
    assert not result.locked


def test_lock_two_unequal_spikes_in_both_orders():
    for early, late in ((20 * PS, -45 * PS), (-45 * PS, 20 * PS)):
        ref, offsets, lc_time, lc_value = lock_case()
        offsets[np.argmin(np.abs(ref - 2715 * NS))] += early
        offsets[np.argmin(np.abs(ref - 2985 * NS))] += late
        result = decide(ref, offsets, lc_time, lc_value)
        mean_shift = (early + late) / 30
        assert result.final_offset == pytest.approx(120 * PS + mean_shift, rel=1e-9)
        assert result.worst_deviation == pytest.approx(45 * PS + mean_shift, rel=1e-9)


def test_lock_spike_before_window_ignored():
    result = decide(*lock_case(2695 * NS, 500 * PS))
    assert result.locked
    assert result.final_offset == pytest.approx(120 * PS)


@pytest.mark.parametrize("f_out, error", [(800e6 * 1.002, 2e-3), (800e6 * 0.998, -2e-3)])
def test_lock_frequency_error(f_out, error):
    result = decide(*lock_case(), f_out=f_out)
    assert result.frequency_error == pytest.approx(error, rel=1e-6)
    assert not result.locked
    assert decide(*lock_case(), f_out=f_out, tolerance=3e-3).locked


def test_lock_needs_coarse_start():
    result = decide(*lock_case(lc_start=VDD))
    assert not result.started_coarse
    assert result.handovers == 0
    assert not result.locked


def test_lock_needs_handover():
    ref, offsets, lc_time, _ = lock_case()
    result = decide(ref, offsets, lc_time, np.zeros(lc_time.size))
    assert result.started_coarse
    assert result.handovers == 0
    assert not result.locked


def test_lock_needs_fine_at_end():
    result = decide(*lock_case(lc_end=0.0))
    assert result.handovers == 1
    assert not result.locked


def test_lock_counts_every_handover():
    ref, offsets, _, _ = lock_case()
    lc_time = np.array([0, 500, 510, 700, 710, 1000, 1010, 3000]) * NS
    lc_value = np.array([0, 0, VDD, VDD, 0, 0, VDD, VDD])
    result = decide(ref, offsets, lc_time, lc_value)
    assert result.handovers == 2
    assert result.locked


@pytest.mark.parametrize("missing, locked", [(2, True), (4, False)])
def test_lock_needs_most_window_edges(missing, locked):
    ref, offsets, lc_time, lc_value = lock_case()
    keep = np.ones(ref.size, dtype=bool)
    keep[np.flatnonzero(ref > 2700 * NS)[5:5 + missing]] = False
    result = decide(ref[keep], offsets[keep], lc_time, lc_value)
    assert result.window_count == 30 - missing
    assert result.locked == locked


def test_lock_window_is_hold_long():
    result = decide(*lock_case(), hold=100 * NS)
    assert result.window_count == 10


def test_lock_empty_window():
    ref, offsets, lc_time, lc_value = lock_case()
    keep = ref < 2000 * NS
    result = decide(ref[keep], offsets[keep], lc_time, lc_value)
    assert result.window_count == 0
    assert not result.locked


@pytest.mark.parametrize("change", ["empty", "unequal", "reversed", "nan", "lc_time", "none", "text", "vdd"])
def test_lock_rejects(change):
    ref, offsets, lc_time, lc_value = lock_case()
    vdd = VDD
    if change == "empty":
        ref, offsets = [], []
    elif change == "unequal":
        offsets = offsets[:-1]
    elif change == "reversed":
        ref = ref[::-1]
    elif change == "nan":
        offsets[-3] = np.nan
    elif change == "lc_time":
        lc_time = lc_time[::-1]
    elif change == "none":
        lc_value = None
    elif change == "text":
        offsets = "garbled"
    elif change == "vdd":
        vdd = "1.8 V"
    with pytest.raises(MeasureError):
        lock_decision(ref, offsets, lc_time, lc_value, vdd, 800e6, 800e6, T_END)
