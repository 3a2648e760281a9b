"""Divided acquisition tests"""

import math

import pytest

from model import lock
from model.loop import SampledLoop
from model.params import ParamsError
from test_model_cases import VCTRL, params

PERIOD = 10e-9
RESET = 200e-12
TAU = 150e-9
C1, C2 = 25e-12, 1e-12


def flat_band():
    """Band 6 at 800 MHz from 0.9 V, with so little gain that a pump pulse leaves the edges where they were."""
    return {6: (VCTRL.copy(), 800e6 * (1 + 1e-4 * (VCTRL - 0.9)))}


def started(error, acq4, pumps=True, lc=False, **changes):
    loop = SampledLoop(params(bands=flat_band(), **changes))
    loop.set_controls(6, 8, 1, pumps, pumps, False, 1, acq4=acq4)
    loop.start(0.9, lc, error)
    return loop


def charge_over(loop, cycles):
    before = loop.mean_v
    for _ in range(cycles):
        loop.step()
    return (loop.mean_v - before) * (C1 + C2)


@pytest.mark.parametrize("error", [-23e-9, 23e-9, -13e-9, 7e-9])
def test_divided_detector_charges_for_the_whole_error(error):
    # Four cycles hold one divided pulse, as long as the error, at the coarse pump's 50 uA
    print(f"checking the divided charge at {error * 1e9:+.0f} ns ...")
    charge = charge_over(started(error, True), 4)
    assert charge == pytest.approx(-math.copysign(50e-6 * abs(error), error), rel=0.01)


@pytest.mark.parametrize("error", [-23e-9, 23e-9])
def test_undivided_detector_sees_the_error_less_whole_periods(error):
    # The same start gives a 3 ns pulse in each of the four cycles
    charge = charge_over(started(error, False), 4)
    assert charge == pytest.approx(-math.copysign(4 * 50e-6 * 3e-9, error), rel=0.01)


def test_divided_detector_acts_once_in_four_cycles():
    loop = started(-3e-9, True)
    charges = [charge_over(loop, 1) for _ in range(8)]
    print(f"charges a cycle: {' '.join(f'{value * 1e15:.0f}' for value in charges)} fC")
    pulsed = [index for index, value in enumerate(charges) if abs(value) > 1e-15]
    assert pulsed == [0, 4]
    assert charges[4] == pytest.approx(50e-6 * 3e-9, rel=0.01)


def test_fine_pump_follows_every_edge_in_the_divided_mode():
    # A 100 ps error in fine mode gives the fine pump's 20 uA for 100 ps less the 5 ps dead zone
    charges = [charge_over(started(-100e-12, acq4, lc=True), 4) for acq4 in (False, True)]
    assert charges[0] == pytest.approx(4 * 20e-6 * 95e-12, rel=0.05)
    assert charges[1] == pytest.approx(charges[0], rel=1e-6)


def trough_error(enter, pulse_period):
    """Time error whose pulse train, filtered by the range detector's RC, falls to enter just before
    each pulse, which is where the loop, judging once a cycle, takes the fine pump."""
    width = TAU * math.log(1 + enter * (math.exp(pulse_period / TAU) - 1))
    return width - RESET


def enters_fine(error, acq4, cycles=300):
    loop = started(error, acq4, pumps=False)
    return any(loop.step().lc for _ in range(cycles))


def hand_over_error(acq4):
    """Largest late feedback error at which fine mode is entered, by bisection to 2 ps."""
    low, high = 0.5e-9, 4e-9
    while high - low > 2e-12:
        middle = (low + high) / 2
        if enters_fine(-middle, acq4):
            low = middle
        else:
            high = middle
    return low


def test_hand_over_error_in_both_modes():
    # Thresholds of 20% and 5% of one and four periods both mean 2 ns of pulse, but the divided
    # pulses come a quarter as often, so more ripple is left under the 150 ns filter
    normal, divided = hand_over_error(False), hand_over_error(True)
    print(f"hand-over at {normal * 1e9:.3f} ns undivided and {divided * 1e9:.3f} ns divided")
    assert normal == pytest.approx(trough_error(0.2, PERIOD), abs=10e-12)
    assert divided == pytest.approx(trough_error(0.05, 4 * PERIOD), abs=10e-12)
    assert trough_error(0.2, PERIOD) == pytest.approx(1.854e-9, abs=2e-12)
    assert trough_error(0.05, 4 * PERIOD) == pytest.approx(2.075e-9, abs=2e-12)


def test_divided_range_detector_counts_whole_periods():
    # 1.5 ns from the nearest edge hands over undivided, but 11.5 ns between the divided edges does not
    assert enters_fine(-1.5e-9, False) and enters_fine(-11.5e-9, False)
    assert enters_fine(-1.5e-9, True) and not enters_fine(-11.5e-9, True)


def test_divided_mode_leaves_fine_mode_on_its_own_threshold():
    # In fine mode a divided error of 4 ns is 10% duty, over the 8.75% threshold
    loop = started(-4e-9, True, pumps=False, lc=True)
    modes = [loop.step().lc for _ in range(100)]
    assert not modes[-1]
    loop = started(-4e-9, True, pumps=False, lc=True, range_leave_duty_acq4=0.2)
    assert all(loop.step().lc for _ in range(100))


def test_mode_change_clears_the_divided_flops():
    loop = started(-23e-9, True)
    loop.step()
    assert loop.divided_up
    loop.set_controls(6, 8, 1, True, True, False, 1, acq4=False)
    assert not loop.divided_up and not loop.divided_dn and loop.divided_reset_at is None


def test_start_errors_spread_across_their_span():
    assert lock.start_errors(params(), starts=4) == pytest.approx([-5e-9, -2.5e-9, 0.0, 2.5e-9])
    assert lock.start_errors(params(), starts=4, periods=4) == pytest.approx([-20e-9, -10e-9, 0.0, 10e-9])
    with pytest.raises(lock.LockError):
        lock.worst([])


def test_divided_loop_locks_from_several_periods():
    print("checking lock in the divided mode from -25 and +15 ns ...")
    for error in (-25e-9, 15e-9):
        run = lock.lock_run(params(), 6, 1, 8, error, acq4=True)
        print(f"from {error * 1e9:+.0f} ns: {run.lock_time_s * 1e6:.2f} us")
        assert 0 < run.lock_time_s < 3e-6
        assert run.lc[-1] and abs(run.errors_s[-1]) < 20e-12


@pytest.mark.parametrize("change", [dict(range_enter_duty_acq4=0.1, range_leave_duty_acq4=0.05),
                                    dict(range_enter_duty_acq4=0.0), dict(range_leave_duty_acq4=1.2),
                                    dict(range_enter_duty_acq4="5%")])
def test_divided_thresholds_are_checked(change):
    with pytest.raises(ParamsError):
        params(**change)
