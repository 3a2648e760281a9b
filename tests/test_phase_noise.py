"""Phase noise shaping and jitter tests"""

import csv
import json
import math
from pathlib import Path

import control
import numpy as np
import pytest

from model import phase_noise as pn

CASES = Path(__file__).parent / "cases"


def load_case(name):
    case = json.loads((CASES / name).read_text())
    for key in ("carrier_hz", "flat_dbc_per_hz", "inverse_square_dbc_at_1mhz", "first_order_corner_hz"):
        if not isinstance(case.get(key), (int, float)):
            raise pn.PhaseNoiseError(f"{name}: {key} is missing or not a number")
    return case


def load_psd(name):
    path = CASES / name
    if not path.is_file():
        raise pn.PhaseNoiseError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    try:
        frequency = [float(row["frequency_hz"]) for row in rows]
        psd = [float(row["phase_psd"]) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise pn.PhaseNoiseError(f"{name} is garbled") from error
    return frequency, psd


def test_flat_psd_integral():
    print("integrating a flat phase noise")
    case = load_case("phase_noise_known.json")
    low, high = pn.BAND
    frequency = pn.offsets()
    psd = np.full(frequency.size, float(pn.from_dbc_per_hz(case["flat_dbc_per_hz"])))
    expected = math.sqrt(2 * 10 ** (case["flat_dbc_per_hz"] / 10) * (high - low)) / (2 * math.pi * case["carrier_hz"])
    assert pn.integrated_jitter(frequency, psd, case["carrier_hz"]) == pytest.approx(expected, rel=1e-9)


def test_inverse_square_integral():
    print("integrating a 1/f^2 phase noise")
    case = load_case("phase_noise_known.json")
    low, high = pn.BAND
    frequency = pn.offsets(per_decade=3)
    at_1mhz = 2 * 10 ** (case["inverse_square_dbc_at_1mhz"] / 10)
    psd = at_1mhz * (1e6 / frequency) ** 2
    expected = math.sqrt(at_1mhz * 1e12 * (1 / low - 1 / high)) / (2 * math.pi * case["carrier_hz"])
    assert pn.integrated_jitter(frequency, psd, case["carrier_hz"]) == pytest.approx(expected, rel=1e-9)


def test_dbc_is_half_the_phase_psd():
    print("checking the single-sideband conversion")
    assert pn.dbc_per_hz(2e-10) == pytest.approx(-100.0)
    assert pn.from_dbc_per_hz(-100.0) == pytest.approx(2e-10)


def test_first_order_loop_shapes():
    print("shaping by a first-order loop")
    case = load_case("phase_noise_known.json")
    corner = case["first_order_corner_hz"]
    loop = control.tf([2 * math.pi * corner], [1, 0])
    frequency = pn.offsets()
    low_pass, high_pass = pn.loop_shapes(loop, frequency)
    ratio = (frequency / corner) ** 2
    assert np.allclose(low_pass, 1 / (1 + ratio), rtol=1e-9)
    assert np.allclose(high_pass, ratio / (1 + ratio), rtol=1e-9)

    # A 1/f^2 VCO noise through the high pass, integrated in closed form
    at_1mhz = 2 * 10 ** (case["inverse_square_dbc_at_1mhz"] / 10)
    shaped = at_1mhz * (1e6 / frequency) ** 2 * high_pass
    low, high = pn.BAND
    total = at_1mhz * 1e12 / corner * (math.atan(high / corner) - math.atan(low / corner))
    expected = math.sqrt(total) / (2 * math.pi * case["carrier_hz"])
    assert pn.integrated_jitter(frequency, shaped, case["carrier_hz"]) == pytest.approx(expected, rel=1e-3)


def test_pump_and_control_referral():
    print("referring a pump current, a control voltage and a frequency noise to phase")
    time_psd = pn.current_to_time(np.array([1e-22, 4e-22]), 10e-6, 100e6)
    assert time_psd == pytest.approx([1e-22 / 1e-6, 4e-22 / 1e-6])
    assert pn.time_to_phase(1e-30, 800e6)[()] == pytest.approx((2 * math.pi * 800e6) ** 2 * 1e-30)
    phase = pn.control_to_phase(np.array([1e-16, 1e-16]), 400e6, np.array([1e6, 2e6]))
    assert phase == pytest.approx([1.6e-11, 4e-12])
    phase = pn.frequency_to_phase(np.array([1.6e4, 1.6e4]), np.array([1e6, 2e6]))
    assert phase == pytest.approx([1.6e-8, 4e-9])
    assert pn.frequency_to_phase(np.array([1e-16 * 400e6 ** 2] * 2), np.array([1e6, 2e6])) == pytest.approx(
        pn.control_to_phase(np.array([1e-16, 1e-16]), 400e6, np.array([1e6, 2e6])))


def test_resistor_divider():
    print("checking R1's noise on vctrl")
    r1, c1, c2 = 10e3, 20e-12, 2e-12
    psd = pn.resistor_to_control(r1, c1, c2, 27.0, np.array([1.0, 1e12]))
    assert psd[0] == pytest.approx(4 * pn.BOLTZMANN * 300.15 * r1 * (c1 / (c1 + c2)) ** 2, rel=1e-6)
    assert psd[1] < psd[0] * 1e-6


def test_ring_phase_noise_forms():
    print("checking the ISF phase noise forms")
    frequency = np.array([1e5, 1e6])
    sensitivity = np.array([2e13, -2e13, 2e13, -2e13])
    white = np.full(4, 1e-23)
    flicker = np.full((4, 2), 1e-20)
    psd = pn.ring_phase_noise(sensitivity, white, flicker, frequency, 8)

    # The flicker cancels for an ISF without a mean, and the white noise follows gamma_rms
    assert psd == pytest.approx(8 * 4e26 * 1e-23 / (2 * math.pi * frequency) ** 2)
    offset = pn.ring_phase_noise(sensitivity + 1e13, white, flicker, frequency, 8)
    assert offset[0] > psd[0]
    with pytest.raises(pn.PhaseNoiseError):
        pn.ring_phase_noise(sensitivity, white, flicker[:, :1], frequency, 8)


def test_figure_of_merit_round_trip():
    print("checking the figure of merit both ways")
    level = pn.level_from_merit(160.0, 1e6, 800e6, 2e-3)
    assert pn.figure_of_merit(level, 1e6, 800e6, 2e-3) == pytest.approx(160.0)
    assert level == pytest.approx(-160 + 20 * math.log10(800) - 10 * math.log10(2))


def test_band_must_be_covered():
    print("a PSD that does not cover the band must fail")
    with pytest.raises(pn.PhaseNoiseError):
        pn.integrated_jitter([1e5, 1e7], [1e-10, 1e-12], 800e6)


def test_garbled_psd_fails():
    print("a garbled PSD must fail")
    frequency, psd = load_psd("phase_noise_garbled.csv")
    with pytest.raises(pn.PhaseNoiseError):
        pn.integrated_jitter(frequency, psd, 800e6)


def test_missing_input_fails():
    print("a missing input must fail")
    with pytest.raises(pn.PhaseNoiseError):
        load_psd("phase_noise_absent.csv")
