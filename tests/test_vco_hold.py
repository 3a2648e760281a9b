"""Oscillator gain and temperature hold tests"""

import numpy as np
import pytest

from sukvane import search_tuning, spice
from sukvane.benches import vco
from sukvane.measure import MeasureError

MHZ = 1e6
VDD = 1.8
CONTROL = np.round(np.arange(0.5, 1.3001, 0.1), 2)


def exponential_band(at_mid, gain):
    """Band whose Kvco/f is exactly gain everywhere, passing at_mid at mid-rail."""
    return CONTROL, at_mid * np.exp(gain * (CONTROL - VDD / 2))


def linear_band(at_low, at_high):
    """Band that is linear in vctrl from at_low at 0.5 V to at_high at 1.3 V."""
    return CONTROL, at_low + (at_high - at_low) * (CONTROL - 0.5) / 0.8


# gain steps

def test_gain_steps_of_exponential_curve():
    print("checking Kvco/f of an exponential curve")
    steps = vco.gain_steps(exponential_band(700 * MHZ, 0.33), VDD / 3, 2 * VDD / 3)
    assert steps == pytest.approx([0.33] * len(steps), rel=1e-6)


def test_gain_steps_cover_the_thirds():
    print("checking which sweep steps lie between VDD/3 and 2VDD/3")
    control = CONTROL
    frequency = 700 * MHZ * np.exp(np.cumsum(np.r_[0, np.arange(1, 9) * 0.01]))
    steps = vco.gain_steps((control, frequency), VDD / 3, 2 * VDD / 3)

    # steps 0.6-0.7 .. 1.1-1.2 lie inside, 0.5-0.6 and 1.2-1.3 do not reach past the thirds
    assert steps == pytest.approx(np.arange(2, 8) * 0.1, rel=1e-6)


def test_gain_steps_keep_sign_of_falling_curve():
    print("checking Kvco/f of a falling curve")
    steps = vco.gain_steps(exponential_band(700 * MHZ, -0.4), VDD / 3, 2 * VDD / 3)
    assert steps == pytest.approx([-0.4] * len(steps), rel=1e-6)


def test_gain_steps_reject_short_curve():
    print("checking a curve that stops short of 2VDD/3")
    with pytest.raises(MeasureError):
        vco.gain_steps((CONTROL[:5], np.linspace(600, 700, 5) * MHZ), VDD / 3, 2 * VDD / 3)


def test_gain_steps_reject_dead_curve():
    print("checking a curve with zero frequency")
    with pytest.raises(MeasureError):
        vco.gain_steps((CONTROL, np.zeros_like(CONTROL)), VDD / 3, 2 * VDD / 3)


def test_gain_steps_reject_garbled_curve():
    print("checking a curve with a missing frequency")
    with pytest.raises(MeasureError):
        vco.gain_steps((CONTROL, CONTROL[:-1] * MHZ), VDD / 3, 2 * VDD / 3)
    with pytest.raises(MeasureError):
        vco.gain_steps(None, VDD / 3, 2 * VDD / 3)


# worst gain

@pytest.mark.parametrize("values", [[0.30, 0.25, 0.40], [0.40, 0.25, 0.30]])
def test_worst_gain_picks_nearest_edge_in_either_order(values):
    print(f"checking the worst of {values}")
    assert vco.worst_gain(values) == pytest.approx(0.25)


@pytest.mark.parametrize("values", [[0.30, 0.50, 0.20], [0.20, 0.50, 0.30]])
def test_worst_gain_picks_farthest_outside_in_either_order(values):
    print(f"checking the worst of {values}")
    assert vco.worst_gain(values) == pytest.approx(0.50)


def test_worst_gain_rejects_empty_input():
    print("checking an empty list of gains")
    with pytest.raises(MeasureError):
        vco.worst_gain([])


# vctrl for a target

def test_vctrl_inside_the_curve():
    print("checking vctrl for 650 MHz on a linear band")
    assert vco.vctrl_for(linear_band(600 * MHZ, 760 * MHZ), 650 * MHZ) == pytest.approx(0.75, abs=1e-9)


def test_vctrl_extends_past_both_ends():
    print("checking vctrl beyond the measured window")
    band = linear_band(600 * MHZ, 760 * MHZ)
    assert vco.vctrl_for(band, 780 * MHZ) == pytest.approx(1.4, abs=1e-9)
    assert vco.vctrl_for(band, 560 * MHZ) == pytest.approx(0.3, abs=1e-9)


def test_vctrl_rejects_falling_curve():
    print("checking a curve that falls with vctrl")
    with pytest.raises(MeasureError):
        vco.vctrl_for(linear_band(760 * MHZ, 600 * MHZ), 700 * MHZ)


@pytest.mark.parametrize("vctrl, margin", [(0.9, 0.4), (0.6, 0.1), (1.25, 0.05), (1.4, -0.1), (0.45, -0.05)])
def test_window_margin_sign(vctrl, margin):
    print(f"checking the window margin at {vctrl} V")
    assert vco.window_margin(vctrl) == pytest.approx(margin, abs=1e-9)


# hold over temperature

def hold_curves(cold_scale, hot_scale):
    """Sixteen bands 10% apart at each end, scaled from a common shape; search sees them unscaled.

    The logic's search takes band 0 for 700 MHz, which it holds at mid-rail."""
    shape = {band: exponential_band(700 * MHZ * 1.1 ** band, 0.33) for band in range(16)}
    return {temp: {band: (control, scale * frequency) for band, (control, frequency) in shape.items()}
            for temp, scale in ((-40.0, cold_scale), (125.0, hot_scale))}


def searched(curves, targets=(700 * MHZ,)):
    """Bands that search and a one-count error take at each temperature of curves."""
    return {temp: vco.searched_bands(search_tuning.tune_search(vco.curve_simulator(bands), VDD, targets), targets)
            for temp, bands in curves.items()}


def held(bands, curves):
    """Hold cases with each end's vctrl read from its full curves."""
    vctrls = {}
    for end in curves:
        starts = [temp for temp in bands if temp != end]
        vctrls[end] = vco.curve_vctrls(bands[starts[0]], curves[end]) if starts else {}
    return vco.hold_cases(bands, vctrls)


def test_hold_of_flat_oscillator_stays_near_mid_rail():
    print("checking hold with no temperature drift")
    curves = hold_curves(1.0, 1.0)
    cases = held(searched(curves), curves)
    assert [case[3] for case in cases] == [0, 0]
    assert [case[4] for case in cases] == pytest.approx([0.9, 0.9], abs=1e-3)
    assert min(case[-1] for case in cases) == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("cold, hot", [(1.0, 0.9), (0.9, 1.0)])
def test_hold_margin_falls_with_drift_either_way(cold, hot):
    print(f"checking hold with the oscillator at {cold} cold and {hot} hot")
    cases = held(searched(hold_curves(1.0, 1.0)), hold_curves(cold, hot))
    assert [case[3] for case in cases] == [0, 0]

    # The 10% slower end needs ln(1/0.9)/0.33 = 0.319 V more than mid-rail, the other none
    needed = np.log(1 / 0.9) / 0.33
    by_end = {case[1]: case[4] for case in cases}
    slow_end = -40.0 if cold < hot else 125.0
    fast_end = 125.0 if slow_end == -40.0 else -40.0
    assert by_end[slow_end] == pytest.approx(0.9 + needed, abs=2e-2)
    assert by_end[fast_end] == pytest.approx(0.9, abs=1e-3)
    assert min(case[-1] for case in cases) == pytest.approx(0.4 - needed, abs=2e-2)


def test_hold_goes_negative_outside_the_window():
    print("checking hold with a 20% drift")
    cases = held(searched(hold_curves(1.0, 1.0)), hold_curves(1.0, 0.8))
    assert min(case[-1] for case in cases) < -0.2


def test_hold_covers_every_band_a_one_count_error_takes():
    print("checking hold of a target between two bands")

    # 800 MHz counts 100 at mid-rail, and bands 3 and 4 count 99 and 101 there, so a one-count
    # error in the nearer step can take either
    shape = {band: exponential_band(800 * MHZ * (1 + 0.0125 * (band - 3.5) * 1.6), 0.33) for band in range(16)}
    curves = {-40.0: shape, 125.0: shape}
    bands = searched(curves, targets=(800 * MHZ,))
    assert sorted(bands[-40.0][800 * MHZ]) == [3, 4]
    cases = held(bands, curves)
    assert sorted({case[3] for case in cases}) == [3, 4]
    assert len(cases) == 4


def test_hold_fails_when_search_finds_no_band():
    print("checking hold for a target that no band holds")
    with pytest.raises(MeasureError):
        searched(hold_curves(1.0, 1.0), targets=(600 * MHZ,))


def test_search_fails_on_a_band_that_was_not_measured():
    print("checking a search that asks for a band with no curve")
    curves = {band: bands for band, bands in hold_curves(1.0, 1.0)[-40.0].items() if band != 8}
    with pytest.raises(MeasureError):
        search_tuning.tune_search(vco.curve_simulator(curves), VDD, (700 * MHZ,))


def test_hold_fails_without_the_chosen_band():
    print("checking hold when the chosen band was not measured at the other end")
    curves = hold_curves(1.0, 1.0)
    moved = {temp: {1: bands[1]} for temp, bands in curves.items()}
    with pytest.raises(MeasureError):
        held(searched(curves), moved)


def test_hold_needs_two_temperatures():
    print("checking hold with one temperature")
    curves = {-40.0: hold_curves(1.0, 1.0)[-40.0]}
    with pytest.raises(MeasureError):
        held(searched(curves), curves)


LIMITS_TEXT = """
[[corner]]
name = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff"
vdd = 1.89
temp = -40
"""


def test_own_corner_and_its_crossings(tmp_path):
    print("checking which runs are at the corner's own supply and temperature")
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS_TEXT)
    assert vco.at_own_corner("ff", 1.89, -40.0, limits)
    assert not vco.at_own_corner("ff", 1.71, 125.0, limits)
    assert not vco.at_own_corner("ff", 1.89, 125.0, limits)
    assert not vco.at_own_corner("ff", 1.71, -40.0, limits)
    assert vco.at_own_corner("tt", 1.8, 27.0, limits)


@pytest.mark.parametrize("text, name", [(LIMITS_TEXT, "nocorner"), ("[[corner]\nname=", "tt"),
                                         ('[[corner]]\nname = "tt"\nvdd = "high"\ntemp = 27\n', "tt")])
def test_unknown_or_garbled_corner_fails(tmp_path, text, name):
    print("checking that a missing or garbled corner fails")
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(spice.SpiceError):
        vco.at_own_corner(name, 1.8, 27.0, limits)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(spice.SpiceError):
        vco.at_own_corner("tt", 1.8, 27.0, tmp_path / "none.toml")


def test_extra_corners_come_from_a_second_file(tmp_path, monkeypatch):
    print("checking a corner that only the crossings configuration defines")
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS_TEXT)
    extra = tmp_path / "crossings.toml"
    extra.write_text('[[corner]]\nname = "ss_lowrc"\nvdd = 1.71\ntemp = 125\n')
    monkeypatch.delenv("SUKVANE_CORNERS", raising=False)
    with pytest.raises(spice.SpiceError):
        vco.at_own_corner("ss_lowrc", 1.71, 125.0, limits)
    assert vco.at_own_corner("ss_lowrc", 1.71, 125.0, limits, extra)
    monkeypatch.setenv("SUKVANE_CORNERS", str(extra))
    assert not vco.at_own_corner("ss_lowrc", 1.71, -40.0, limits)
    monkeypatch.setenv("SUKVANE_CORNERS", str(tmp_path / "none.toml"))
    with pytest.raises(spice.SpiceError):
        vco.at_own_corner("tt", 1.8, 27.0, limits)


def test_curve_simulator_reads_the_preset_levels():
    print("checking the preset points read from a linear curve")
    simulate = vco.curve_simulator({2: linear_band(600 * MHZ, 760 * MHZ)})
    control, frequency = simulate([2], [0.6, 0.9, 1.2], 1)[2]
    assert list(control) == [0.6, 0.9, 1.2]
    assert frequency == pytest.approx(np.array([620, 680, 740]) * MHZ, rel=1e-9)
    with pytest.raises(MeasureError):
        simulate([2], [0.4, 0.9, 1.2], 1)


def fake_simulators(curves, monkeypatch):
    """measure_hold's simulators on the given curves at each end, recording what was asked."""
    asked = []

    def spice_simulator(folder, includes, vdd, temp, jobs, name):
        asked.append((temp, name))
        return vco.curve_simulator(curves[temp])

    def window_tuner(folder, includes, vdd, temp, name, jobs):
        def tune_window(requests):
            asked.append((temp, name))
            return {band: curves[temp][band] for band in requests}
        return tune_window

    monkeypatch.setattr(search_tuning, "spice_simulator", spice_simulator)
    monkeypatch.setattr(vco, "window_tuner", window_tuner)
    return asked


def plan_curves(cold_scale, hot_scale):
    """Sixteen bands 8% apart from 450 MHz at mid-rail, scaled at each end, which hold all three targets."""
    shape = {band: exponential_band(450 * MHZ * 1.08 ** band, 0.33) for band in range(16)}
    return {temp: {band: (control, scale * frequency) for band, (control, frequency) in shape.items()}
            for temp, scale in ((-40.0, cold_scale), (125.0, hot_scale))}


@pytest.mark.parametrize("cold, hot", [(1.03, 0.97), (0.97, 1.03)])
def test_measure_hold_runs_both_ends(tmp_path, monkeypatch, cold, hot):
    print(f"measuring the hold with the ring {cold} times as fast cold and {hot} times hot")
    curves = plan_curves(cold, hot)
    asked = fake_simulators(curves, monkeypatch)
    cases = vco.measure_hold(tmp_path, "", VDD, 27.0, None)
    expected = held(searched(curves, vco.TARGETS), curves)
    assert sorted(case[:4] for case in cases) == sorted(case[:4] for case in expected)
    for case, reference in zip(sorted(cases), sorted(expected)):
        assert case[4] == pytest.approx(reference[4], abs=5e-3)
    assert {temp for temp, _ in asked} == {-40.0, 125.0}
    assert all(name.startswith(("search-40_1.8v", "search+125_1.8v")) for _, name in asked if "search" in name)


def test_measure_hold_reads_own_end_from_full_curves(tmp_path, monkeypatch):
    print("measuring the hold at a corner that is itself a temperature end")
    curves = plan_curves(1.02, 0.98)
    asked = fake_simulators(curves, monkeypatch)
    vco.measure_hold(tmp_path, "", VDD, 125.0, curves[125.0])
    assert {temp for temp, _ in asked} == {-40.0}


def test_measure_hold_fails_when_one_end_fails(tmp_path, monkeypatch):
    print("checking that a failing end fails the hold")
    curves = plan_curves(1.0, 1.0)
    del curves[125.0][8]
    fake_simulators(curves, monkeypatch)
    with pytest.raises(MeasureError):
        vco.measure_hold(tmp_path, "", VDD, 27.0, None)
