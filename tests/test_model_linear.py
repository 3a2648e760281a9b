"""Linearised loop tests"""

import math

import pytest

from model import linear
from model.loop import SampledLoop
from test_model_cases import params


def second_order(current, gain, divide, c1, zeta):
    """Natural frequency, R1, -3 dB bandwidth and phase margin of the textbook type-II loop."""
    natural = math.sqrt(current * gain / (divide * c1))
    r1 = 2 * zeta / (c1 * natural)
    spread = 1 + 2 * zeta ** 2
    bandwidth = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    crossover = natural * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    margin = math.degrees(math.atan(2 * zeta * crossover / natural))
    return r1, bandwidth, margin


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0])
def test_slow_second_order_loop_matches_textbook(zeta):
    print(f"checking a slow second-order loop, damping {zeta} ...")
    current, gain, divide, c1 = 20e-6, 400e6, 8, 10e-9
    r1, bandwidth, margin = second_order(current, gain, divide, c1, zeta)
    result = linear.figures(linear.sampled_loop(current, gain, divide, r1, c1, c1 * 1e-4, 100e6))
    assert result.bandwidth_hz == pytest.approx(bandwidth, rel=0.02)
    assert result.phase_margin_deg == pytest.approx(margin, rel=0.02)


def test_bandwidth_scales_with_current():
    # Four times the current doubles the natural frequency of the slow loop
    low = linear.figures(linear.sampled_loop(5e-6, 400e6, 8, 447.0, 10e-9, 1e-12, 100e6))
    high = linear.figures(linear.sampled_loop(20e-6, 400e6, 8, 447.0 / 2, 10e-9, 1e-12, 100e6))
    assert high.bandwidth_hz / low.bandwidth_hz == pytest.approx(2.0, rel=0.02)


def test_swapped_pump_sign_is_refused_or_unstable():
    with pytest.raises(linear.LinearError):
        linear.sampled_loop(-20e-6, 400e6, 8, 15e3, 25e-12, 1e-12, 100e6)
    loop = linear.sampled_loop(20e-6, 400e6, 8, 15e3, 25e-12, 1e-12, 100e6)
    with pytest.raises(linear.LinearError):
        linear.figures(-loop)


def test_coarse_loop_is_wider_than_fine():
    values = params()
    model = SampledLoop(values)
    vctrl = model.curves[6].solve(800e6)
    fine = linear.pump_figures(values, model, 6, 1, 8, vctrl, "fine")
    coarse = linear.pump_figures(values, model, 6, 1, 8, vctrl, "coarse")
    assert coarse.bandwidth_hz > 2 * fine.bandwidth_hz
    with pytest.raises(linear.LinearError):
        linear.pump_figures(values, model, 6, 1, 8, vctrl, "middle")


@pytest.mark.parametrize("bad", [0.0, float("nan"), float("inf"), None])
def test_sampled_loop_rejects_bad_values(bad):
    with pytest.raises(linear.LinearError):
        linear.sampled_loop(20e-6, 400e6, 8, 15e3, bad, 1e-12, 100e6)
