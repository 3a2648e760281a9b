"""Oscillator hold from preset points tests"""

import math

import numpy as np
import pytest

from model import search
from sukvane import search_tuning
from sukvane.benches import vco
from sukvane.measure import MeasureError

MHZ = 1e6
VDD = 1.8
LEVELS = np.array([0.6, 0.9, 1.2])
GRID = np.round(np.arange(0.5, 1.3001, 0.1), 2)


def quadratic_band(control, square=-0.1, slope=0.4, at_mid=700 * MHZ):
    """Band whose ln f is exactly quadratic in vctrl about mid-rail."""
    offset = np.asarray(control) - VDD / 2
    return np.asarray(control, dtype=float), at_mid * np.exp(slope * offset + square * offset ** 2)


def frequency_at(vctrl, square=-0.1, slope=0.4, at_mid=700 * MHZ):
    return float(quadratic_band([vctrl], square, slope, at_mid)[1][0])


# quadratic through the preset points

@pytest.mark.parametrize("square", [-0.1, 0.1])
@pytest.mark.parametrize("vctrl", [0.6, 0.75, 0.9, 1.13, 1.2])
def test_quadratic_is_exact_on_a_quadratic_band(square, vctrl):
    print(f"checking vctrl {vctrl} V on ln f with curvature {square}")
    curve = quadratic_band(LEVELS, square)
    assert vco.preset_vctrl(curve, frequency_at(vctrl, square)) == pytest.approx(vctrl, abs=1e-9)


@pytest.mark.parametrize("vctrl", [0.62, 0.9, 1.04])
def test_quadratic_is_exact_on_a_straight_band(vctrl):
    print(f"checking vctrl {vctrl} V on ln f linear in vctrl")
    curve = quadratic_band(LEVELS, square=0.0, slope=0.33)
    assert vco.preset_vctrl(curve, frequency_at(vctrl, 0.0, 0.33)) == pytest.approx(vctrl, abs=1e-9)


def test_quadratic_tells_twice_the_gain():
    print("checking that the root moves with a doubled gain")
    target = frequency_at(1.0, 0.0, 0.33)
    assert vco.preset_vctrl(quadratic_band(LEVELS, 0.0, 0.66), target) == pytest.approx(0.95, abs=1e-9)


def test_quadratic_takes_points_in_any_order():
    print("checking preset points given falling in vctrl")
    control, frequency = quadratic_band(LEVELS)
    assert vco.preset_vctrl((control[::-1], frequency[::-1]), frequency_at(1.1)) == pytest.approx(1.1, abs=1e-9)


@pytest.mark.parametrize("vctrl", [0.55, 1.25, 1.4])
def test_quadratic_gives_nothing_outside_the_span(vctrl):
    print(f"checking a root at {vctrl} V outside 0.6 to 1.2 V")
    curve = quadratic_band(LEVELS)
    assert vco.preset_vctrl(curve, frequency_at(vctrl)) is None
    assert vco.preset_vctrl(curve, frequency_at(vctrl), margin=0.25) == pytest.approx(vctrl, abs=1e-9)


def test_quadratic_gives_nothing_past_its_peak():
    print("checking a target above the peak of a bending band")
    curve = quadratic_band(LEVELS, square=-0.6, slope=0.4)
    assert vco.preset_vctrl(curve, 2 * frequency_at(1.2, -0.6, 0.4), margin=1.0) is None


def test_quadratic_gives_nothing_when_it_falls_inside_the_span():
    print("checking points that rise but whose quadratic dips between them")
    curve = (LEVELS, np.array([700.0, 701.0, 900.0]) * MHZ)
    assert vco.preset_vctrl(curve, 720 * MHZ) is None


@pytest.mark.parametrize("curve", [
    (LEVELS[:2], np.array([600, 700]) * MHZ),
    (np.array([0.6, 0.9, 1.2, 1.3]), np.array([600, 700, 800, 830]) * MHZ),
    (LEVELS, np.array([600, np.nan, 800]) * MHZ),
    (LEVELS, np.array([600, 800, 700]) * MHZ),
    (LEVELS, np.array([600, 0, 800]) * MHZ),
    None,
])
def test_quadratic_rejects_missing_or_garbled_points(curve):
    print("checking a missing or garbled preset point")
    with pytest.raises(MeasureError):
        vco.preset_vctrl(curve, 700 * MHZ)


@pytest.mark.parametrize("target", [0.0, -700 * MHZ, math.nan, None, True])
def test_quadratic_rejects_a_bad_target(target):
    print(f"checking target {target!r}")
    with pytest.raises(MeasureError):
        vco.preset_vctrl(quadratic_band(LEVELS), target)


# window points near a root outside the span

@pytest.mark.parametrize("estimate, points", [
    (1.24, [1.1, 1.2, 1.3]), (1.46, [1.1, 1.2, 1.3]), (0.56, [0.5, 0.6, 0.7]), (0.2, [0.5, 0.6, 0.7])])
def test_near_points_stay_on_the_grid(estimate, points):
    print(f"checking the sweep points near {estimate} V")
    assert vco.near_points([estimate]) == pytest.approx(points)


@pytest.mark.parametrize("estimates", [[0.56, 0.85], [0.85, 0.56]])
def test_near_points_cover_every_estimate_in_either_order(estimates):
    print(f"checking one run of points for {estimates}")
    assert vco.near_points(estimates) == pytest.approx([0.5, 0.6, 0.7, 0.8, 0.9])


@pytest.mark.parametrize("vctrl, control, settled", [
    (1.25, [1.1, 1.2, 1.3], True), (1.35, [1.1, 1.2, 1.3], True), (1.05, [1.1, 1.2, 1.3], False),
    (0.45, [0.5, 0.6, 0.7], True), (0.75, [0.5, 0.6, 0.7], False)])
def test_settled_only_between_points_or_past_the_grid(vctrl, control, settled):
    print(f"checking whether {vctrl} V is held by {control}")
    assert vco.settled_on(vctrl, np.array(control)) is settled


# hold at the far end from the search's points

def far_end(scale=1.0, square=-0.1):
    """Sixteen bands 4% apart whose ln f is quadratic in vctrl, scaled as at the far end."""
    return {band: quadratic_band(GRID, square, 0.4, scale * 520 * MHZ * 1.04 ** band) for band in range(16)}


def counting(simulate):
    """simulate that records each wave of bands it is asked for."""
    asked = []

    def simulated(bands, levels, wave):
        asked.append(sorted(bands))
        return simulate(bands, levels, wave)
    return simulated, asked


def window_from(curves):
    asked = []

    def tune_window(requests):
        asked.append(dict(requests))
        return {band: (np.array(points), np.interp(points, *curves[band])) for band, points in requests.items()}
    return tune_window, asked


def test_far_end_reads_vctrl_from_the_search_points():
    print("checking the far end's vctrl from the points its own search tuned")
    curves = far_end()
    simulate, asked = counting(vco.curve_simulator(curves))
    tuning = search_tuning.tune_search(simulate, VDD)
    searched = vco.searched_bands(tuning)
    before = len(asked)
    tune_window, windows = window_from(curves)
    vctrls = vco.preset_vctrls(tuning, simulate, searched, tune_window)
    assert len(asked) == before and windows == []
    for (band, target), vctrl in vctrls.items():
        assert vctrl == pytest.approx(vco.vctrl_for(curves[band], target), abs=2e-3)


def test_far_end_tunes_only_the_bands_its_search_missed():
    print("checking that a band the far end's search never reached is tuned at the preset levels")
    curves = far_end(0.9)
    simulate, asked = counting(vco.curve_simulator(curves))
    tuning = search_tuning.tune_search(simulate, VDD)
    missing = sorted(set(range(16)) - set(tuning.bands()))[0]
    before = len(asked)
    tune_window, windows = window_from(curves)
    target = 700 * MHZ
    chosen = {target: [missing]}
    vctrls = vco.preset_vctrls(tuning, simulate, chosen, tune_window)
    assert asked[before:] == [[missing]]
    assert (missing, search.MID) in tuning.points
    assert vctrls[missing, target] == pytest.approx(vco.vctrl_for(curves[missing], target), abs=2e-3)


def test_far_end_fails_when_a_preset_level_is_left_out():
    print("checking a preset deck that gives no point at 2VDD/3")
    tuning = search_tuning.Tuning(vdd=VDD)

    def simulate(bands, levels, wave):
        return {band: (np.array(levels[:2]), np.array([600, 700]) * MHZ) for band in bands}
    with pytest.raises(search_tuning.TuningError):
        vco.preset_vctrls(tuning, simulate, {700 * MHZ: [3]}, window_from(far_end())[0])


def far_target(band, vctrl):
    """Frequency of one band of far_end() at vctrl."""
    return frequency_at(vctrl, at_mid=520 * MHZ * 1.04 ** band)


@pytest.mark.parametrize("band, vctrl, points", [(15, 1.25, [1.1, 1.2, 1.3]), (0, 0.55, [0.5, 0.6, 0.7])])
def test_far_end_tunes_window_points_outside_the_span(band, vctrl, points):
    target = far_target(band, vctrl)
    print(f"checking band {band} for {target / MHZ:.0f} MHz, outside the preset span")
    curves = far_end()
    tuning = search_tuning.Tuning(vdd=VDD)
    tune_window, windows = window_from(curves)
    vctrls = vco.preset_vctrls(tuning, vco.curve_simulator(curves), {target: [band]}, tune_window)
    assert windows == [{band: pytest.approx(points)}]
    assert vctrls[band, target] == pytest.approx(vco.vctrl_for(curves[band], target), abs=1e-9)
    assert not 0.6 <= vctrls[band, target] <= 1.2


def test_far_end_moves_on_when_the_window_misses():
    print("checking a window whose points do not hold the root")
    curves = far_end()
    target = far_target(15, 1.25)
    tuning = search_tuning.Tuning(vdd=VDD)

    # The first window is pushed low, so its root lies above its points
    calls = []

    def tune_window(requests):
        calls.append(dict(requests))
        shift = 0.2 if len(calls) == 1 else 0.0
        return {band: (np.array(points) - shift, np.interp(np.array(points) - shift, *curves[band]))
                for band, points in requests.items()}
    vctrls = vco.preset_vctrls(tuning, vco.curve_simulator(curves), {target: [15]}, tune_window)
    assert len(calls) == 2
    assert vctrls[15, target] == pytest.approx(vco.vctrl_for(curves[15], target), abs=1e-9)


def test_far_end_fails_when_the_window_leaves_out_a_band():
    print("checking a window run that gives no curve")
    tuning = search_tuning.Tuning(vdd=VDD)
    curves = far_end()
    with pytest.raises(MeasureError):
        vco.preset_vctrls(tuning, vco.curve_simulator(curves), {far_target(15, 1.25): [15]},
                          lambda requests: {})


# worst hold case

CASES = [(-40.0, 125.0, 600 * MHZ, 7, 0.84, 0.34), (-40.0, 125.0, 700 * MHZ, 9, 1.02, 0.28),
         (125.0, -40.0, 800 * MHZ, 12, 0.84, 0.34)]


@pytest.mark.parametrize("cases", [CASES, CASES[::-1]])
def test_worst_case_in_either_order(cases):
    print("checking the least hold margin")
    assert vco.worst_case(cases)[3] == 9


def test_worst_case_prefers_a_negative_margin():
    print("checking a case outside the window")
    cases = CASES + [(125.0, -40.0, 700 * MHZ, 10, 1.35, -0.05)]
    assert vco.worst_case(cases)[-1] == pytest.approx(-0.05)
    assert vco.worst_case(cases[::-1])[-1] == pytest.approx(-0.05)


def test_worst_case_of_nothing_fails():
    with pytest.raises(MeasureError):
        vco.worst_case([])
