"""Sampled loop tests"""

import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model import lock
from model.loop import (LoopError, SampledLoop, control_voltage, filter_step, ladder_resistance,
                        preset_step)
from test_model_cases import band_curves, params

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
    # 800 cycles are 15 time constants of the ladder at 1/2 of VDD
    loop = SampledLoop(params())
    for psel, level in ((0, 0.6), (1, 0.9), (2, 1.2)):
        loop.set_controls(3, 8, 1, False, False, True, psel)
        for _ in range(800):
            cycle = loop.step()
        assert cycle.vctrl_v == pytest.approx(level, abs=1e-4)
        assert cycle.vc1_v == pytest.approx(level, abs=1e-4)
    loop.set_controls(3, 8, 1, False, False, True, 1, pd=True)
    stopped = loop.step()
    assert stopped.fvco_hz == 0 and stopped.fb_edges == 0


def test_ladder_resistance_follows_r1():
    assert ladder_resistance(15e3, 1) == pytest.approx(20e3)
    assert ladder_resistance(15e3, 0) == pytest.approx(40e3 / 3)
    assert ladder_resistance(15e3, 2) == pytest.approx(40e3 / 3)
    assert ladder_resistance(17.36e3, 1) == pytest.approx(20e3 * 17.36 / 15)


@pytest.mark.parametrize("r1, psel", [(-15e3, 1), (0.0, 1), ("15k", 1), (float("nan"), 1), (True, 1),
                                      (15e3, 3), (15e3, "1")])
def test_ladder_resistance_rejects_garbled_input(r1, psel):
    with pytest.raises(LoopError):
        ladder_resistance(r1, psel)


@pytest.mark.parametrize("change", [dict(ladder_ohm=-13e3), dict(r1_ohm=-15e3), dict(c1_f=0.0),
                                    dict(ladder_ohm="13k"), dict(span_s=-1e-9), dict(span_s=math.inf)])
def test_preset_step_rejects_garbled_input(change):
    arguments = dict(vc1_v=1.2, vctrl_v=1.2, level_v=0.6, span_s=1e-6, ladder_ohm=13e3, r1_ohm=R1,
                     c1_f=C1, c2_f=C2)
    arguments.update(change)
    with pytest.raises(LoopError):
        preset_step(**arguments)


@pytest.mark.parametrize("span", [1e-9, 30e-9, 400e-9, 2e-6])
def test_preset_step_matches_integration(span):
    print(f"checking the preset charge over {span * 1e9:g} ns ...")
    ladder = 40e3 / 3

    def slope(_, state):
        through = (state[1] - state[0]) / R1
        return [((0.6 - state[0]) / ladder + through) / C1, -through / C2]
    reference = solve_ivp(slope, (0, span), [1.2, 1.25], method="Radau", rtol=1e-10, atol=1e-13,
                          max_step=span / 2000).y[:, -1]
    vc1, vctrl = preset_step(1.2, 1.25, 0.6, span, ladder, R1, C1, C2)
    assert vc1 == pytest.approx(reference[0], abs=2e-6)
    assert vctrl == pytest.approx(reference[1], abs=2e-6)


def test_preset_charges_through_the_ladder():
    # From 2/3 to 1/3 of VDD the step is 0.6 V, with a time constant of 13.3 kOhm into 26 pF
    loop = SampledLoop(params())
    loop.set_controls(3, 8, 1, False, False, True, 2)
    loop.start(1.2, False, 0.0)
    loop.set_controls(3, 8, 1, False, False, True, 0)
    tau = ladder_resistance(R1, 0) * (C1 + C2)
    print(f"checking the preset charge with a time constant of {tau * 1e9:.0f} ns ...")
    vctrl = [loop.step().vctrl_v for _ in range(int(math.ceil(5 * tau * 100e6)))]
    step = 1.2 - 0.6
    first = int(round(tau * 100e6)) - 1
    assert vctrl[first] - 0.6 == pytest.approx(step * math.exp(-1), rel=0.05)
    assert 0 < vctrl[-1] - 0.6 < 0.01 * step
    assert np.all(np.diff(vctrl) < 0)


@pytest.mark.parametrize("arguments", [(16, 8, 1, 0, 0, 1, 1), (3, 5, 1, 0, 0, 1, 1),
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


def test_untuned_band_fails_clearly():
    loop = SampledLoop(params(bands=band_curves(bands=(9, 10))))
    loop.set_controls(10, 8, 1, False, False, True, 1)
    with pytest.raises(LoopError, match="band 11 was not tuned"):
        loop.set_controls(11, 8, 1, False, False, True, 1)
