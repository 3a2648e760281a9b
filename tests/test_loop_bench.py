"""Loop bench arithmetic"""

import numpy as np
import pytest

from sukvane import measure
from sukvane.benches import loop


def test_lock_vctrl_interpolates_and_extends():
    print("checking lock point ...")
    vctrl, frequency = [0.6, 0.9, 1.2], [700e6, 760e6, 880e6]
    assert loop.lock_vctrl(vctrl, frequency, 730e6) == pytest.approx(0.75)
    assert loop.lock_vctrl(vctrl, frequency, 800e6) == pytest.approx(1.0)
    assert loop.lock_vctrl(vctrl[::-1], frequency[::-1], 800e6) == pytest.approx(1.0)
    assert loop.lock_vctrl(vctrl, frequency, 940e6) == pytest.approx(1.35)
    assert loop.lock_vctrl(vctrl, frequency, 680e6) == pytest.approx(0.5)


def test_lock_vctrl_rejects_bad_curves():
    with pytest.raises(measure.MeasureError):
        loop.lock_vctrl([0.6, 0.9, 1.2], [880e6, 760e6, 700e6], 800e6)
    with pytest.raises(measure.MeasureError):
        loop.lock_vctrl([0.9], [800e6], 800e6)
    with pytest.raises(measure.MeasureError):
        loop.lock_vctrl([0.6, 0.9], [700e6], 800e6)


def test_choose_preset_levels():
    print("checking preset choice ...")
    assert loop.choose_preset(0.95, 1.8) == (0, 1)
    assert loop.choose_preset(0.55, 1.8) == (0, 0)
    assert loop.choose_preset(1.25, 1.8) == (1, 0)


def test_settle_time_finds_last_excursion():
    print("checking settling time ...")
    edges = np.arange(10) * 10e-9 + 50e-9
    offsets = np.array([3e-9, 1e-9, 200e-12, -80e-12, 30e-12, 10e-12, 12e-12, 8e-12, 11e-12, 10e-12])
    assert loop.settle_time(edges, offsets, 10e-12, 50e-12, 40e-9) == pytest.approx(50e-9)
    assert loop.settle_time(edges, offsets[::-1] * 0 + 10e-12, 10e-12, 50e-12, 40e-9) == pytest.approx(10e-9)


def test_settle_time_rejects_unsettled_and_garbled():
    edges = np.arange(4) * 10e-9
    with pytest.raises(measure.MeasureError):
        loop.settle_time(edges, [0, 0, 0, 1e-9], 0.0, 50e-12, 0.0)
    with pytest.raises(measure.MeasureError):
        loop.settle_time(edges, [0, 0, 0], 0.0, 50e-12, 0.0)


def test_average_power_sign_and_window():
    print("checking supply power ...")
    time_s = np.linspace(0, 100e-9, 1001)
    current = np.where(time_s < 50e-9, -1e-3, -3e-3)
    assert loop.average_power(time_s, current, 1.8, 60e-9, 100e-9) == pytest.approx(5.4e-3, rel=1e-6)
    assert loop.average_power(time_s, current, 1.8, 0.0, 40e-9) == pytest.approx(1.8e-3, rel=1e-6)
    assert loop.average_power(time_s, -current, 1.8, 0.0, 40e-9) == pytest.approx(-1.8e-3, rel=1e-6)


def test_average_power_rejects_bad_window():
    time_s = np.linspace(0, 100e-9, 11)
    with pytest.raises(measure.MeasureError):
        loop.average_power(time_s, np.zeros(11), 1.8, 50e-9, 200e-9)
    with pytest.raises(measure.MeasureError):
        loop.average_power(time_s, np.zeros(10), 1.8, 0.0, 50e-9)


def test_reference_edges_late_by_six_ns():
    print("checking reference start ...")
    edges = loop.reference_edges(43e-9, 100e-9)
    assert edges[0] >= 5e-9 and edges[0] < 15e-9
    assert np.allclose(np.diff(edges), 10e-9)
    assert np.any(np.isclose(edges, 49e-9))


def test_search_gain_reads_thirds():
    print("checking search gain ...")
    vctrl = np.array([0.45, 0.6, 0.9, 1.2, 1.35])
    frequency = 600e6 + 250e6 * vctrl
    assert loop.search_gain(vctrl, frequency, 1.8) == pytest.approx(250e6)
    assert loop.search_gain(vctrl[::-1], frequency[::-1], 1.8) == pytest.approx(250e6)
    bent = 600e6 + 250e6 * vctrl + 100e6 * (vctrl - 0.9) ** 2
    assert loop.search_gain(vctrl, bent, 1.8) == pytest.approx(250e6, rel=0.05)


def test_search_gain_rejects_short_curves():
    with pytest.raises(measure.MeasureError):
        loop.search_gain([0.7, 0.9, 1.1], [700e6, 800e6, 900e6], 1.8)
    with pytest.raises(measure.MeasureError):
        loop.search_gain([0.5], [700e6], 1.8)


def test_tail_offset_known_answer():
    print("checking C1 tail estimate ...")
    slope = 1e-3 / 300e-9
    assert loop.tail_offset(slope, 25e-12, 20e-6, 10e-9) == pytest.approx(41.667e-12, rel=1e-4)
    assert loop.tail_offset(-slope, 25e-12, 20e-6, 10e-9) == pytest.approx(-41.667e-12, rel=1e-4)
    assert loop.tail_offset(slope, 25e-12, 40e-6, 10e-9) == pytest.approx(20.833e-12, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        loop.tail_offset(slope, 25e-12, 0.0, 10e-9)
    with pytest.raises(measure.MeasureError):
        loop.tail_offset(float("nan"))


def test_node_drift_samples_before_edges():
    print("checking node drift ...")
    time_s = np.linspace(0, 1e-6, 100001)
    ramp = 0.9 + 2e3 * time_s + 0.05 * (np.mod(time_s, 10e-9) > 9.5e-9)
    edges = np.arange(5e-9, 1e-6, 10e-9) + 9.6e-9
    assert loop.node_drift(edges, time_s, ramp, 0.5e-6, 1e-6) == pytest.approx(2e3, rel=1e-6)
    assert loop.node_drift(edges, time_s, -ramp, 0.5e-6, 1e-6) == pytest.approx(-2e3, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        loop.node_drift(edges, time_s, ramp, 0.5e-6, 0.51e-6)
    with pytest.raises(measure.MeasureError):
        loop.node_drift(edges, time_s[:-1], ramp, 0.5e-6, 1e-6)


def test_ten_cycles_counts_and_offsets():
    print("checking ten-cycle counts ...")
    ref = 100e-9 + 10e-9 * np.arange(-3, 13)
    fb = ref + 20e-12
    result = loop.ten_cycles(ref, fb, 100e-9)
    assert (result.ref_count, result.fb_count) == (10, 10)
    assert result.offsets == pytest.approx(np.full(10, 20e-12))
    assert loop.ten_cycles(ref, np.delete(fb, 7), 100e-9).fb_count == 9
    extra = np.sort(np.append(fb, 155e-9))
    assert loop.ten_cycles(ref, extra, 100e-9).fb_count == 11
    late = ref - 40e-12
    assert loop.ten_cycles(ref, late, 100e-9).offsets == pytest.approx(np.full(10, -40e-12))
    with pytest.raises(measure.MeasureError):
        loop.ten_cycles(ref, [], 100e-9)
    with pytest.raises(measure.MeasureError):
        loop.ten_cycles(ref, fb[::-1], 100e-9)


def test_correction_sign():
    print("checking correction sign ...")
    plain = np.full(10, 30e-12)
    decaying = plain + 100e-12 * np.exp(-np.arange(10) / 5)
    result = loop.correction(plain, decaying, 2e-3, 100e-12)
    assert result.right and result.start == pytest.approx(100e-12) and result.end == pytest.approx(100e-12 * np.exp(-1.8))
    overshoot = plain + 100e-12 * np.cos(np.arange(10) / 4)
    assert loop.correction(plain, overshoot, 1e-3, 100e-12).right
    growing = plain + 100e-12 * np.exp(np.arange(10) / 5)
    assert not loop.correction(plain, growing, 2e-3, 100e-12).right
    assert not loop.correction(plain, decaying, -2e-3, 100e-12).right
    slow = plain + 100e-12 * (1 - 0.01 * np.arange(10))
    assert not loop.correction(plain, slow, 2e-3, 100e-12).right
    leading = plain - 100e-12 * np.exp(-np.arange(10) / 5)
    assert loop.correction(plain, leading, -2e-3, -100e-12).right
    assert not loop.correction(plain, leading, -2e-3, 100e-12).right
    assert not loop.correction(plain, leading, 2e-3, -100e-12).right


def test_correction_rejects_garbled():
    with pytest.raises(measure.MeasureError):
        loop.correction(np.zeros(10), np.zeros(9), 1e-3, 100e-12)
    with pytest.raises(measure.MeasureError):
        loop.correction(np.zeros(10), np.zeros(10), 1e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        loop.correction(np.zeros(10), np.zeros(10), None, 100e-12)


def test_fitted_ring_table_in_order():
    print("checking fitted ring ...")
    text = loop.fitted_ring([1.0, 0.5, 0.75], [900e6, 600e6, 750e6])
    assert ".subckt ring_core" in text and "{table}" not in text
    assert "pwl(v(vbn, vss), 0.5000, 6.000000e+08, 0.7500, 7.500000e+08, 1.0000, 9.000000e+08)" in text
    with pytest.raises(measure.MeasureError):
        loop.fitted_ring([0.5, 0.5], [600e6, 700e6])
    with pytest.raises(measure.MeasureError):
        loop.fitted_ring([0.5, 0.6], [600e6, -1.0])


def test_without_blocks_drops_named_subcircuits():
    print("checking block swap ...")
    netlist = "* cells\n.subckt keep a b\nr1 a b 1k\n.ends keep\n.SUBCKT ring_core x y\nc1 x y 1p\n.ends\n"
    text = loop.without_blocks(netlist, ["ring_core"])
    assert ".subckt keep" in text and "r1 a b 1k" in text
    assert "ring_core" not in text and "c1 x y" not in text
    with pytest.raises(measure.MeasureError):
        loop.without_blocks(netlist, ["div4"])
    with pytest.raises(measure.MeasureError):
        loop.without_blocks(".subckt ring_core x y\nc1 x y 1p\n", ["ring_core"])


def test_static_offset_leaves_start_out():
    print("checking static offset ...")
    offsets = np.array([55, 48, 40, 27, 20, 8, 3, -3, -4, -7]) * 1e-12
    assert loop.static_offset(offsets) == pytest.approx(-0.6e-12)
    assert loop.static_offset(offsets[::-1]) == pytest.approx(38e-12)
    assert loop.static_offset(np.full(10, 80e-12)) == pytest.approx(80e-12)
    with pytest.raises(measure.MeasureError):
        loop.static_offset(offsets[:9])
    with pytest.raises(measure.MeasureError):
        loop.static_offset(offsets, last=0)
    with pytest.raises(measure.MeasureError):
        loop.static_offset([1e-12, float("nan")] * 5)



def test_curve_points_leave_out_those_near_a_preset_level():
    print("checking the chosen band's tuning points beside the preset levels")
    slow = loop.curve_points([1.71 / 3, 1.71 / 2, 2 * 1.71 / 3])
    assert 0.55 not in slow and 0.85 not in slow and 1.15 not in slow
    assert slow[:3] == pytest.approx([0.45, 0.57, 0.65]) and len(slow) == 10
    assert slow == sorted(slow)
    assert len(loop.curve_points([0.6, 0.9, 1.2])) == 13


def test_curve_points_need_a_preset_level():
    with pytest.raises(measure.MeasureError):
        loop.curve_points([])


def test_plan_from_three_preset_points():
    print("checking the loop plan from a curve ...")
    vctrl, frequency = [0.6, 0.9, 1.2], [700e6, 760e6, 880e6]
    chosen = loop.plan(12, 1, (vctrl, frequency), 1.8)
    assert chosen.v_lock == pytest.approx(1.0)
    # Slopes of 200 and 400 MHz/V, read between the segment middles at 0.75 and 1.05 V
    assert chosen.local_gain == pytest.approx(366.67e6, rel=1e-4)
    assert chosen.psel == (0, 1)
    assert chosen.key() == (12, 1, (0, 1))
    assert loop.pump_bits(2) == (1, 0) and loop.pump_bits(1) == (0, 1)

    # A lock below the first segment's middle takes that segment's gain
    low = loop.plan(3, 2, ([0.6, 0.9, 1.2], [790e6, 880e6, 900e6]), 1.8)
    assert low.v_lock == pytest.approx(0.6333, abs=1e-4)
    assert low.local_gain == pytest.approx(300e6)
    assert low.psel == (0, 0)
    assert low.key() != chosen.key()
    with pytest.raises(measure.MeasureError):
        loop.plan(3, 2, ([0.6, 0.9, 1.2], [900e6, 880e6, 790e6]), 1.8)


class Stepped:
    """Reference rises of a run started in lock that stepped after a count of plain cycles."""

    def __init__(self, steps_after, printed, lock_start=52e-9):
        period = loop.PERIOD
        rises = lock_start - 3e-9 + 0.2e-9 + period * np.arange(90)
        self.ref_rises = np.where(np.arange(90) >= steps_after + 1, rises + loop.STEP_S, rises)
        self.lock_start = lock_start
        self.plain = printed


def test_plain_cycles_agree_with_the_reference():
    print("checking the plain cycles of the run started in lock ...")

    # One start-up rise before lock_start, so the step lands after the printed count
    run = Stepped(35, 35)
    run.ref_rises = run.ref_rises[1:]
    assert loop.plain_cycles(run) == 35
    run = Stepped(45, 45)
    run.ref_rises = run.ref_rises[1:]
    assert loop.plain_cycles(run) == 45
    for steps_after, printed in [(35, 40), (40, 35), (35, None)]:
        run = Stepped(steps_after, printed)
        run.ref_rises = run.ref_rises[1:]
        with pytest.raises(loop.loop_lock.LockError):
            loop.plain_cycles(run)

    # A run whose reference never stepped fails
    run = Stepped(200, 30)
    with pytest.raises(loop.compare.CompareError):
        loop.plain_cycles(run)


def test_plain_cycles_of_a_run_without_a_step():
    print("checking the plain cycles of the plain run ...")
    run = Stepped(200, 35)
    run.ref_rises = run.ref_rises[1:36]
    assert loop.plain_cycles(run, stepped=False) == 35

    # A count that the reference does not show, or a reference that steps, fails
    for printed in (30, 40, None):
        run.plain = printed
        with pytest.raises(loop.loop_lock.LockError):
            loop.plain_cycles(run, stepped=False)
    run = Stepped(20, 35)
    run.ref_rises = run.ref_rises[1:36]
    with pytest.raises(loop.loop_lock.LockError):
        loop.plain_cycles(run, stepped=False)


def test_charge_change_mean_and_largest_either_way():
    print("checking the plate charge change ...")
    first = {"b3_p1": 0.960, "b3_n1": 0.971, "b0_p3": 0.905}
    last = {"b3_p1": 0.968, "b3_n1": 0.967, "b0_p3": 0.962}
    mean, worst = loop.charge_change(first, last)
    assert mean == pytest.approx((-0.008 + 0.004 - 0.057) / 3)
    assert worst == pytest.approx(-0.057)
    mean, worst = loop.charge_change(last, first)
    assert mean == pytest.approx((0.008 - 0.004 + 0.057) / 3)
    assert worst == pytest.approx(0.057)
    assert loop.charge_change({}, {}) == (0.0, 0.0)
    with pytest.raises(measure.MeasureError):
        loop.charge_change(first, {"b3_p1": 0.968, "b3_n1": 0.967})
    with pytest.raises(measure.MeasureError):
        loop.charge_change(first, None)
    with pytest.raises(measure.MeasureError):
        loop.charge_change(first, {**last, "b0_p3": float("nan")})


def test_baseline_shift_against_the_static_offset():
    print("checking the step run's baseline shift ...")
    offsets = 1e-12 * np.array([25.8, 25.5, 24.7, 24.3, 23.6, 22.9, 22.4, 22.0, 22.6, 21.5])
    assert loop.baseline_shift(offsets, 21.7e-12) == pytest.approx(0.333e-12, abs=1e-15)
    assert loop.baseline_shift(-offsets, -21.7e-12) == pytest.approx(-0.333e-12, abs=1e-15)
    with pytest.raises(measure.MeasureError):
        loop.baseline_shift(offsets[:2], 21.7e-12)
    with pytest.raises(measure.MeasureError):
        loop.baseline_shift(offsets, None)


# Divided-mode start

def test_divided_lag_from_the_last_feedback_rise():
    print("checking the divided lag at release ...")
    fb4 = 3e-9 + 40e-9 * np.arange(4)
    ref4 = 29e-9 + 40e-9 * np.arange(4)
    assert loop.divided_lag(ref4, fb4, 50e-9) == pytest.approx(26e-9)
    assert loop.divided_lag(ref4[::-1], fb4[::-1], 50e-9) == pytest.approx(26e-9)
    assert loop.divided_lag(fb4, ref4, 50e-9) == pytest.approx(14e-9)


def test_divided_lag_needs_both_dividers():
    fb4 = 3e-9 + 40e-9 * np.arange(4)
    with pytest.raises(measure.MeasureError):
        loop.divided_lag([], fb4, 50e-9)
    with pytest.raises(measure.MeasureError):
        loop.divided_lag([60e-9], [70e-9], 50e-9)
    with pytest.raises(measure.MeasureError):
        loop.divided_lag([20e-9], fb4, 50e-9)


def test_dropped_edges_move_the_lag_a_period_each():
    print("checking the leading reference edges left out ...")
    assert loop.dropped_edges(6e-9, 26e-9) == 2
    assert loop.dropped_edges(26e-9, 26e-9) == 0
    assert loop.dropped_edges(36e-9, 26e-9) == 3
    assert loop.dropped_edges(16.2e-9, 6e-9) == 3
    with pytest.raises(measure.MeasureError):
        loop.dropped_edges(6e-9, 46e-9)
    with pytest.raises(measure.MeasureError):
        loop.dropped_edges(float("nan"), 26e-9)
