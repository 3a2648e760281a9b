"""Impulse sensitivity tests"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from sukvane import isf

CASES = Path(__file__).parent / "cases"


def load_case(name):
    case = json.loads((CASES / name).read_text())
    for key in ("period_s", "q_max_c", "gamma_dc", "gamma_harmonics", "samples_per_cycle"):
        if key not in case:
            raise isf.IsfError(f"{name} has no {key}")
        if key != "gamma_harmonics" and not isinstance(case[key], (int, float)):
            raise isf.IsfError(f"{name}: {key} is not a number")
    return case


def known_gamma(case, phase):
    value = case["gamma_dc"] + np.zeros_like(phase)
    for order, (amplitude, offset) in enumerate(case["gamma_harmonics"], start=1):
        value += amplitude * np.cos(2 * math.pi * order * phase + offset)
    return value


def kicked_waveform(case, times, charges, bend=0.0):
    """Differential sine whose phase moves by gamma(x) q / q_max over one cycle after each kick,
    with a bump of q / C on p that dies away within half a cycle. bend makes the shift grow with the
    square of q."""
    period = case["period_s"]
    swing = 0.45
    capacitance = case["q_max_c"] / swing
    stop = times[-1] + isf.SPACING * period
    time = np.arange(0, stop, period / case["samples_per_cycle"])
    phase = 2 * math.pi * time / period
    bump = np.zeros_like(time)
    for kick, charge in zip(times, charges):
        centre = kick + isf.KICK_RISE + isf.KICK_FLAT / 2
        x = (np.interp(centre, time, phase) / (2 * math.pi)) % 1.0
        shift = known_gamma(case, np.array([x]))[0] * charge / case["q_max_c"]
        shift *= 1 + bend * charge / isf.KICK_CHARGE
        after = time >= centre
        phase[after] += shift * np.minimum(1.0, (time[after] - centre) / period)
        bump[after] += charge / capacitance * np.exp(-(time[after] - centre) / (0.15 * period))
    return time, swing * np.sin(phase) + bump, -swing * np.sin(phase)


def schedule(case):
    times = isf.kick_times(case["period_s"], isf.KICKS + 1)
    charges = np.array([isf.KICK_CHARGE] * isf.KICKS + [2 * isf.KICK_CHARGE])
    return times, charges


def test_isf_from_known_waveform():
    print("recovering a known ISF from a kicked sine")
    case = load_case("isf_known.json")
    times, charges = schedule(case)
    time, p_value, n_value = kicked_waveform(case, times, charges)
    result = isf.measure_isf(time, p_value, n_value, times, charges)
    expected = known_gamma(case, result.phase) / case["q_max_c"]
    assert result.phase.size == isf.KICKS
    assert np.max(np.abs(result.sensitivity - expected)) < 0.02 * np.max(np.abs(expected))
    assert result.doubled_error < 0.05
    assert result.q_max_c == pytest.approx(case["q_max_c"], rel=0.1)
    dc, rms = result.gamma_dc_rms()
    amplitudes = [amplitude for amplitude, _ in case["gamma_harmonics"]]
    assert dc * case["q_max_c"] / result.q_max_c == pytest.approx(case["gamma_dc"], abs=0.01)
    assert rms * case["q_max_c"] / result.q_max_c == pytest.approx(
        math.sqrt(case["gamma_dc"] ** 2 + sum(a * a for a in amplitudes) / 2), rel=0.02)


def test_isf_spans_one_cycle():
    print("checking that the kicks spread over one cycle")
    case = load_case("isf_known.json")
    times, charges = schedule(case)
    result = isf.measure_isf(*kicked_waveform(case, times, charges), times, charges)
    assert np.ptp(np.sort(result.phase)) > 0.9
    grid, value = result.on_grid(16)
    assert grid.size == 16 and np.all(np.isfinite(value))


def test_nonlinear_kick_fails():
    print("a shift that grows faster than the charge must fail the doubled kick")
    case = load_case("isf_known.json")
    times, charges = schedule(case)
    waveform = kicked_waveform(case, times, charges, bend=3.0)
    with pytest.raises(isf.IsfError, match="doubled kick"):
        isf.measure_isf(*waveform, times, charges)


def test_stopped_ring_fails():
    print("a ring that never runs must fail")
    case = load_case("isf_known.json")
    times, charges = schedule(case)
    time = np.linspace(0, times[-1] + 10e-9, 5000)
    with pytest.raises(isf.IsfError):
        isf.measure_isf(time, np.full_like(time, 0.9), np.full_like(time, 0.8), times, charges)


def test_garbled_case_fails():
    print("a garbled case file must fail")
    with pytest.raises(isf.IsfError):
        load_case("isf_garbled.json")


def test_deck_kicks_one_node():
    print("checking the kicked deck's stimulus")
    text, times, charges = isf.deck("* includes", 1.8, 12, 0.812, 1.25e-9)
    assert text.count("ikick 0 p1 pwl(") == 1
    assert charges[-1] == pytest.approx(2 * charges[0])
    assert "tran 6.2500e-12" in text
    assert len(times) == isf.KICKS + 1
