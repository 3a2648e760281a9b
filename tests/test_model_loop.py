"""Sampled loop tests"""

import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model import lock
from model.loop import LoopError, SampledLoop, control_voltage, filter_step
from test_model_cases import params

R1, C1, C2 = 15e3, 25e-12, 1e-12


def integrated(v1, v2, current, span):
    """Node voltages of R1 with C1 and C2 after span at a constant current, by fine-step integration."""
    def slope(_, state):
        through = (state[1] - state[0]) / R1
        return [through / C1, (current - through) / C2]
    result = solve_ivp(slope, (0, span), [v1, v2], method="Radau", rtol=1e-10, atol=1e-13, max_step=span / 2000)
    return result.y[:, -1]


@pytest.mark.parametrize("current, span", [(20e-6, 1e-9), (-50e-6, 3e-9), (0.0, 10e-9), (20e-6, 40e-9)])
def test_filter_step_matches_integration(current, span):
    print(f"checking the filter over {span * 1e9:g} ns at {current * 1e6:g} uA ...")
    v1, v2 = 0.85, 0.95
    mean = (C1 * v1 + C2 * v2) / (C1 + C2)
    new_mean, difference = filter_step(mean, v2 - v1, current, span, R1, C1, C2)
    vctrl = control_voltage(new_mean, difference, C1, C2)
    reference = integrated(v1, v2, current, span)
    assert vctrl == pytest.approx(reference[1], abs=2e-6)
    assert vctrl - difference == pytest.approx(reference[0], abs=2e-6)


def fine_loop(dead_zone, error, **changes):
    loop = SampledLoop(params(dead_zone_s=dead_zone, **changes))
    loop.set_controls(6, 8, 1, True, True, False, 1)
    loop.start(loop.curves[6].solve(800e6), True, error)
    return loop


@pytest.mark.parametrize("error", [-100e-12, 100e-12])
def test_dead_zone_takes_its_width_off_the_charge(error):
    # A 40 ps dead zone leaves 80 ps of a 100 ps error, either sign
    print(f"checking the fine charge at {error * 1e12:+.0f} ps ...")
    loop = fine_loop(40e-12, error)
    before = loop.mean_v
    loop.step()
    charge = (loop.mean_v - before) * (C1 + C2)
    assert charge == pytest.approx(-math.copysign(20e-6 * 80e-12, error), rel=0.02)


@pytest.mark.parametrize("error", [-15e-12, 15e-12])
def test_error_inside_dead_zone_gives_no_charge(error):
    loop = fine_loop(40e-12, error)
    before = loop.mean_v
    loop.step()
    assert loop.mean_v == before


def test_coarse_charge_follows_the_error_and_reset_pulse():
    loop = SampledLoop(params(reset_delay_s=200e-12))
    loop.set_controls(6, 8, 1, True, True, False, 1)
    loop.start(0.9, False, -300e-12)
    before = loop.mean_v
    cycle = loop.step()
    charge = (loop.mean_v - before) * (C1 + C2)
    # Up is on for the error and the reset pulse, down for the reset pulse alone
    assert charge == pytest.approx(50e-6 * 300e-12, rel=0.03)
    assert cycle.phase_error_s == pytest.approx(-300e-12, abs=5e-12)


def test_swapped_pump_sign_diverges():
    print("checking a loop with its fine pump reversed ...")
    loop = fine_loop(5e-12, -100e-12)
    loop.fine_currents = lambda code=None: (-20e-6, -20e-6)
    errors = [abs(loop.step().phase_error_s) for _ in range(60)]
    assert max(errors) > 1e-9


def test_loop_locks_from_mid_rail():
    print("checking lock from mid-rail ...")
    run = lock.lock_time(params(), 6, 1, 8, starts=4)
    assert 0 < run.lock_time_s < 3e-6
    assert run.lc[-1]
    assert abs(run.errors_s[-1]) < 20e-12


def test_range_detector_hands_over_with_hysteresis():
    loop = SampledLoop(params())
    loop.set_controls(6, 8, 1, True, True, False, 1)
    loop.start(0.9, False, 0.0)
    loop.range_v = 0.3
    loop.step()
    assert not loop.lc
    loop.range_v = 0.15
    loop.step()
    assert loop.lc
    loop.range_v = 0.3
    loop.step()
    assert loop.lc
    loop.range_v = 0.4
    loop.step()
    assert not loop.lc


def test_free_running_counts_and_frequency():
    loop = SampledLoop(params())
    loop.set_controls(6, 8, 1, False, False, True, 1)
    expected = float(loop.curves[6](0.9))
    cycles = [loop.step() for _ in range(64)]
    assert cycles[-1].fvco_hz == pytest.approx(expected, rel=1e-9)
    assert sum(cycle.fb_edges for cycle in cycles[1:]) == pytest.approx(63 * 1e-8 * expected / 8, abs=1)
    assert cycles[-1].fb4_phase == pytest.approx(64e-8 * expected / 32, abs=0.01)
    assert np.all(np.diff([cycle.fb4_phase for cycle in cycles]) > 0)


def test_preset_levels_and_power_down():
    loop = SampledLoop(params())
    for psel, level in ((0, 0.6), (1, 0.9), (2, 1.2)):
        loop.set_controls(3, 8, 1, False, False, True, psel)
        assert loop.step().vctrl_v == pytest.approx(level)
    loop.set_controls(3, 8, 1, False, False, True, 1, pd=True)
    stopped = loop.step()
    assert stopped.fvco_hz == 0 and stopped.fb_edges == 0


@pytest.mark.parametrize("arguments", [(8, 8, 1, 0, 0, 1, 1), (3, 5, 1, 0, 0, 1, 1),
                                       (3, 8, 4, 0, 0, 1, 1), (3, 8, 1, 0, 0, 1, 3)])
def test_set_controls_rejects_bad_codes(arguments):
    with pytest.raises(LoopError):
        SampledLoop(params()).set_controls(*arguments)


def test_settled_index_known_answers():
    lc = np.ones(300, dtype=bool)
    errors = np.zeros(300)
    errors[:40] = 1e-9
    assert lock.settled_index(errors, lc) == 40
    lc[50] = False
    assert lock.settled_index(errors, lc) == 51
    errors[-1] = 60e-12
    assert lock.settled_index(errors, lc) is None
    with pytest.raises(lock.LockError):
        lock.settled_index([], [])
