"""Dead-zone measurement tests"""

import csv
from pathlib import Path

import numpy as np
import pytest

from sukvane.deadzone import complement_skew, cycle_charges, dead_zone, pulse_widths
from sukvane.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9


def read_case(name):
    """Offsets in ps and charges in fC from a case file."""
    with open(CASES / name, newline="") as handle:
        rows = list(csv.DictReader(handle))
    try:
        return ([float(row["offset_ps"]) for row in rows],
                [float(row["charge_fc"]) for row in rows])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{name}: {error}") from error


def bent(offsets, low, high, low_slope, high_slope):
    """Zero charge from low to high, straight lines of the given slopes outside."""
    offsets = np.asarray(offsets, dtype=float)
    return np.where(offsets < low, low_slope * (offsets - low),
                    np.where(offsets > high, high_slope * (offsets - high), 0.0))


# dead_zone

def test_centred_dead_zone_is_its_full_width():
    print("checking a centred 40 ps dead zone")
    offsets, charge = read_case("deadzone_centred_40ps.csv")
    result = dead_zone(offsets, charge)
    assert result.width_ps == pytest.approx(40, abs=0.01)
    assert result.centre_ps == pytest.approx(0, abs=0.01)
    assert result.slope == pytest.approx(0.02, rel=1e-6)


def test_off_centre_dead_zone_keeps_its_width():
    print("checking a 40 ps dead zone from -10 to +30 ps")
    offsets, charge = read_case("deadzone_offcentre_40ps.csv")
    result = dead_zone(offsets, charge)
    assert result.width_ps == pytest.approx(40, abs=0.01)
    assert result.centre_ps == pytest.approx(10, abs=0.01)


def test_unequal_branch_slopes_in_both_orders():
    print("checking unequal up and down slopes")
    offsets = np.arange(-200, 201, 10)
    for low_slope, high_slope in ((0.015, 0.025), (0.025, 0.015)):
        result = dead_zone(offsets, bent(offsets, -25, 15, low_slope, high_slope))
        assert result.width_ps == pytest.approx(40, abs=0.01)
        assert result.centre_ps == pytest.approx(-5, abs=0.01)
        assert result.slope == pytest.approx(0.02, rel=1e-6)


def test_falling_curve_gives_the_same_width():
    print("checking a curve of negative slope")
    offsets = np.arange(-200, 201, 20)
    result = dead_zone(offsets, -bent(offsets, -20, 20, 0.02, 0.02))
    assert result.width_ps == pytest.approx(40, abs=0.01)
    assert result.slope == pytest.approx(-0.02, rel=1e-6)


def test_straight_line_with_an_offset_has_no_dead_zone():
    print("checking a straight line that crosses at +30 ps")
    offsets = np.arange(-200, 201, 20)
    result = dead_zone(offsets, 0.02 * (offsets - 30))
    assert result.width_ps == 0
    assert result.centre_ps == pytest.approx(30, abs=0.01)


def test_extra_gain_near_zero_is_not_a_negative_dead_zone():
    print("checking a curve steeper near zero")
    offsets = np.arange(-200, 201, 10)
    charge = 0.02 * offsets + 0.5 * np.tanh(offsets / 20)
    assert dead_zone(offsets, charge).width_ps == 0


def test_garbled_case_file_fails():
    print("checking a garbled case file")
    with pytest.raises(MeasureError):
        dead_zone(*read_case("deadzone_garbled.csv"))


@pytest.mark.parametrize("offsets, charge", [
    (None, [1.0, 2.0]),
    ([-200.0, 200.0], None),
    ([-200.0, -100.0, 100.0, 200.0], [-2.0, -1.0, np.nan, 2.0]),
    ([-200.0, -100.0, 100.0], [-2.0, -1.0, 1.0, 2.0]),
    ([-200.0, 100.0, -100.0, 200.0], [-2.0, 1.0, -1.0, 2.0]),
    ([-50.0, -20.0, 20.0, 50.0], [-1.0, -0.4, 0.4, 1.0]),
    ([-200.0, -100.0, 100.0, 200.0], [-2.0, -2.0, 1.0, 2.0]),
    ([-200.0, -100.0, 100.0, 200.0], [-2.0, -1.0, -1.0, -2.0]),
    ([-200.0, -100.0, 100.0, 200.0], ["a", "b", "c", "d"]),
])
def test_bad_input_fails(offsets, charge):
    print("checking a bad curve")
    with pytest.raises(MeasureError):
        dead_zone(offsets, charge)


# cycle_charges

def test_cycle_charge_of_known_pulses():
    print("checking charge of 20 uA pulses")
    time = np.arange(0, 30 * NS, 1 * PS)
    current = np.zeros_like(time)
    current[(time >= 5 * NS) & (time < 5 * NS + 100 * PS)] = 20e-6
    current[(time >= 15 * NS) & (time < 15 * NS + 300 * PS)] = -20e-6
    charges = cycle_charges(time, current, [5 * NS, 15 * NS], 10 * NS)
    assert charges[0] == pytest.approx(2e-15, rel=0.02)
    assert charges[1] == pytest.approx(-6e-15, rel=0.02)


def test_cycle_charge_window_outside_waveform_fails():
    time = np.arange(0, 10 * NS, 1 * PS)
    with pytest.raises(MeasureError):
        cycle_charges(time, np.zeros_like(time), [8 * NS], 10 * NS)


# pulse_widths and complement_skew

def square(edges, stop, vdd=1.8, transition=20 * PS):
    time, value, level = [0.0], [0.0], 0.0
    for edge in edges:
        time += [edge - transition / 2, edge + transition / 2]
        value += [level, vdd - level]
        level = vdd - level
    time.append(stop)
    value.append(level)
    return np.array(time), np.array(value)


def test_pulse_widths_per_window():
    print("checking pulse widths of 150 and 400 ps")
    time, value = square([5 * NS, 5.15 * NS, 15.2 * NS, 15.6 * NS], 30 * NS)
    widths = pulse_widths(time, value, 0.9, [5 * NS, 15 * NS, 25 * NS], 10 * NS)
    assert widths == pytest.approx([150 * PS, 400 * PS, 0.0], abs=0.5 * PS)


def test_pulse_that_never_ends_fails():
    time, value = square([5 * NS], 10 * NS)
    with pytest.raises(MeasureError):
        pulse_widths(time, value, 0.9, [5 * NS], 10 * NS)


def sampled(edges, stop):
    """A square wave from square() on a common 1 ps grid."""
    grid = np.arange(0, stop, 1 * PS)
    return grid, np.interp(grid, *square(edges, stop))


def test_complement_skew_in_both_orders():
    print("checking a 12 ps complement skew on either edge")
    time, true = sampled([5 * NS, 5.2 * NS], 10 * NS)
    for edges in ([5.012 * NS, 5.2 * NS], [5 * NS, 5.188 * NS]):
        complement = 1.8 - sampled(edges, 10 * NS)[1]
        assert complement_skew(time, true, complement, 0.9) == pytest.approx(12 * PS, abs=0.5 * PS)
        assert complement_skew(time, complement, true, 0.9) == pytest.approx(12 * PS, abs=0.5 * PS)


def test_complement_that_never_switches_fails():
    time, value = square([5 * NS, 5.2 * NS], 10 * NS)
    with pytest.raises(MeasureError):
        complement_skew(time, value, np.full_like(value, 1.8), 0.9)
