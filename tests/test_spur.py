"""Reference spur measurement tests"""

import csv
import math
from pathlib import Path

import numpy as np
import pytest

from sukvane import spice
from sukvane.measure import (MeasureError, line_amplitudes, reference_ripple, reference_spur,
                             ripple_spur_dbc)

CASES = Path(__file__).parent / "cases"
NS = 1e-9
PS = 1e-12
CARRIER_HZ = 800e6
OFFSET_HZ = 100e6

# Output at 0.9 V with a 0.7 V carrier, so that a level in dB against 1 V reads wrong
MIDDLE = 0.9
CARRIER = 0.7


def signal_cases():
    with open(CASES / "spur_signals.csv", newline="") as handle:
        return {row["name"]: row for row in csv.DictReader(handle)}


def uneven_time(stop, seed=7):
    """Solver-like time points from 2 to 10 ps apart, from 0 to stop."""
    steps = np.random.default_rng(seed).uniform(2 * PS, 10 * PS, int(stop / (2 * PS)) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def synthetic(row, carrier_hz=CARRIER_HZ):
    """Time and value of a case file's signal, over its record and a period more."""
    periods = int(row["periods"])
    time = uneven_time((periods + 1) / OFFSET_HZ)
    carrier, offset = 2 * np.pi * carrier_hz * time + 0.3, 2 * np.pi * OFFSET_HZ * time + 1.1
    if row["kind"] == "am":
        value = CARRIER * (1 + float(row["index"]) * np.cos(offset)) * np.cos(carrier)
    elif row["kind"] == "fm":
        value = CARRIER * np.cos(carrier + float(row["index"]) * np.sin(offset))
    else:
        lower, upper = (CARRIER * 10 ** (float(row[key]) / 20) for key in ("lower_dbc", "upper_dbc"))
        value = (CARRIER * np.cos(carrier) + lower * np.cos(carrier - offset + 0.4)
                 + upper * np.cos(carrier + offset - 0.9))
    return time, MIDDLE + value


def bessel(order, x):
    return sum((-1) ** k * (x / 2) ** (2 * k + order) / (math.factorial(k) * math.factorial(k + order))
               for k in range(10))


# reference_spur on the case signals

@pytest.mark.parametrize("name", ["am_tenth", "fm_twentieth", "lower_worse", "upper_worse", "twelve_periods"])
def test_case_signal_reads_its_sidebands(name):
    row = signal_cases()[name]
    print(f"checking {name}: {row['kind']} over {row['periods']} reference periods")
    time, value = synthetic(row)
    spur = reference_spur(time, value, time[-1], int(row["periods"]))
    lower, upper = float(row["expected_lower_dbc"]), float(row["expected_upper_dbc"])
    assert spur.lower_dbc == pytest.approx(lower, abs=0.02)
    assert spur.upper_dbc == pytest.approx(upper, abs=0.02)
    assert spur.worst_dbc == pytest.approx(max(lower, upper), abs=0.02)
    assert spur.carrier == pytest.approx(CARRIER, rel=1e-3)


def test_unequal_sidebands_keep_their_sides():
    print("checking that the worse sideband is taken on either side")
    cases = signal_cases()
    spurs = {}
    for name in ("lower_worse", "upper_worse"):
        time, value = synthetic(cases[name])
        spurs[name] = reference_spur(time, value, time[-1], 20)
    assert spurs["lower_worse"].lower_dbc > spurs["lower_worse"].upper_dbc + 9.9
    assert spurs["upper_worse"].upper_dbc > spurs["upper_worse"].lower_dbc + 9.9
    assert spurs["lower_worse"].worst_dbc == pytest.approx(-40, abs=0.02)
    assert spurs["upper_worse"].worst_dbc == pytest.approx(-40, abs=0.02)


def test_record_may_end_before_the_waveform():
    print("checking a record that ends inside the waveform")
    time, value = synthetic(signal_cases()["am_tenth"])
    spur = reference_spur(time, value, time[-1] - 3.7 * NS, 20)
    assert spur.worst_dbc == pytest.approx(-26.021, abs=0.02)


def test_phase_modulated_square_wave_from_wrdata():
    print("checking a square wave with 0.03 rad of phase modulation, written as ngspice's wrdata")
    data = spice.read_wrdata(CASES / "spur_pm_square.txt")
    spur = reference_spur(data["time"], data["v(ph0)"], 200 * NS, 20)
    expected = 20 * math.log10(bessel(1, 0.03) / bessel(0, 0.03))
    assert spur.lower_dbc == pytest.approx(expected, abs=0.02)
    assert spur.upper_dbc == pytest.approx(expected, abs=0.02)

    # Fundamental of the 1.8 V square wave, less its 30 ps edges
    edge = math.pi * CARRIER_HZ * 30 * PS
    assert spur.carrier == pytest.approx(4 / math.pi * 0.9 * bessel(0, 0.03) * math.sin(edge) / edge, rel=1e-4)


# Records that must fail

def test_short_record_fails():
    print("checking that a record of 8 reference periods fails")
    row = signal_cases()["short_record"]
    time, value = synthetic(row)
    with pytest.raises(MeasureError, match="too short"):
        reference_spur(time, value, time[-1], int(row["periods"]))


def test_record_outside_the_waveform_fails():
    print("checking that a record reaching before the waveform fails")
    time, value = synthetic(signal_cases()["twelve_periods"])
    with pytest.raises(MeasureError, match="outside"):
        reference_spur(time, value, time[-1], 14)
    with pytest.raises(MeasureError, match="outside"):
        reference_spur(time, value, time[-1] + 1 * PS, 12)


def test_output_off_the_multiple_fails():
    print("checking that an output at 790 MHz fails")
    time, value = synthetic(signal_cases()["am_tenth"], carrier_hz=790e6)
    with pytest.raises(MeasureError, match="largest line"):
        reference_spur(time, value, time[-1], 20)


def test_garbled_wrdata_fails():
    print("checking that a garbled wrdata file fails")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(CASES / "spur_pm_square_garbled.txt")


def test_missing_output_fails():
    print("checking that a run without the output vector fails")
    data = spice.read_wrdata(CASES / "measure_wrdata.txt")
    with pytest.raises(MeasureError, match="missing"):
        reference_spur(data["time"], data.get("v(ph0)"), data["time"][-1], 10)


@pytest.mark.parametrize("time, value, periods", [
    ([0, 1e-7, 2e-7], [0, np.nan, 0], 10),
    ([0, 2e-7, 1e-7], [0, 1, 0], 10),
    ([0, 1e-7, 2e-7], [0, 1], 10),
    ([0, 1e-7, 2e-7], [0, 1, 0], 10.0),
    ([0, 1e-7, 2e-7], [0, 1, 0], True),
])
def test_garbled_waveform_fails(time, value, periods):
    with pytest.raises(MeasureError):
        reference_spur(time, value, 2e-7, periods)


def test_bad_multiple_fails():
    time, value = synthetic(signal_cases()["am_tenth"])
    for multiple in (1, 8.0, None):
        with pytest.raises(MeasureError):
            reference_spur(time, value, time[-1], 20, multiple=multiple)


# Control ripple and its predicted spur

def test_ripple_amplitude_under_a_drift():
    print("checking a 2 mV ripple at 100 MHz on a drifting 0.8 V control")
    time = uneven_time(21 / OFFSET_HZ)
    value = 0.8 + 0.05 * time / time[-1] + 2e-3 * np.cos(2 * np.pi * OFFSET_HZ * time + 0.5)
    assert reference_ripple(time, value, time[-1], 20) == pytest.approx(2e-3, rel=0.01)


def test_ripple_spur_is_half_the_modulation_index():
    print("checking the narrow-band FM sideband of 2 mV at 180 MHz/V")
    assert ripple_spur_dbc(180e6, 2e-3) == pytest.approx(20 * math.log10(0.0018), abs=1e-9)
    assert ripple_spur_dbc(180e6, 2e-3) == pytest.approx(-54.894, abs=0.001)
    for gain, ripple in ((0, 1e-3), (180e6, -1e-3), (180e6, None), (np.nan, 1e-3)):
        with pytest.raises(MeasureError):
            ripple_spur_dbc(gain, ripple)


def test_line_amplitudes_bins_follow_the_record():
    time, value = synthetic(signal_cases()["am_tenth"])
    lines = line_amplitudes(time, value, time[-1], 20, OFFSET_HZ)
    assert int(np.argmax(lines[2:])) + 2 == 160
