"""Settled static error and the settling stop"""

import numpy as np
import pytest

from sukvane import loop_lock, measure, spice
from sukvane.benches import loop


def test_static_drift_known_ramp_and_sign():
    print("checking static drift ...")
    ramp = 30e-12 + 0.5e-12 * np.arange(12)
    assert loop.static_drift(ramp) == pytest.approx(2e-12)
    assert loop.static_drift(-ramp) == pytest.approx(-2e-12)
    assert loop.static_drift(np.full(8, 40e-12)) == pytest.approx(0.0, abs=1e-18)

    # Only the last five cycles count, so an early transient is left out
    settling = np.concatenate([[200e-12, 120e-12, 60e-12], np.full(5, 15e-12)])
    assert loop.static_drift(settling) == pytest.approx(0.0, abs=1e-18)
    assert loop.static_drift(ramp, last=3) == pytest.approx(1e-12)


def test_static_drift_rejects_short_and_garbled():
    with pytest.raises(measure.MeasureError):
        loop.static_drift(np.zeros(4))
    with pytest.raises(measure.MeasureError):
        loop.static_drift([1e-12, float("nan"), 0, 0, 0])
    with pytest.raises(measure.MeasureError):
        loop.static_drift(np.zeros(8), last=1)
    with pytest.raises(measure.MeasureError):
        loop.static_drift(None)


def test_offset_move_over_five_cycles():
    print("checking the settling stop check ...")
    offsets = np.array([80, 60, 45, 33, 25, 20, 17.5, 16.2, 15.6, 15.3, 15.1]) * 1e-12
    assert loop.offset_move(offsets) == pytest.approx(-4.9e-12)
    assert loop.offset_move(offsets[::-1]) == pytest.approx(60e-12)
    assert loop.offset_move(offsets, cycles=1) == pytest.approx(-0.2e-12)
    still = np.full(6, 15e-12) + np.array([0, 0.1, -0.1, 0.2, 0.1, 0.3]) * 1e-12
    assert abs(loop.offset_move(still)) < loop.SETTLE_MOVE
    with pytest.raises(measure.MeasureError):
        loop.offset_move(offsets[:5])
    with pytest.raises(measure.MeasureError):
        loop.offset_move(offsets, cycles=0)


def test_settling_control_halts_mid_cycle_by_count():
    print("checking the settling run's control lines ...")
    edges = loop.reference_edges(43e-9, loop.settling_stop())
    lines = loop.settling_control(edges, ["v(ref)", "v(xpll.fb)", "v(refsrc)"], "settling", 1.71, checks=7)
    text = "\n".join(lines)

    # First halt half a period after the first reference edge past a hold window
    first = float(text.split("let next = ")[1].split()[0])
    late = edges[edges >= loop.RELEASE + loop.HOLD][0]
    assert first == pytest.approx(late + loop.PERIOD / 2, abs=1e-15)
    assert "while checks < 7" in text
    assert f"let next = next + {loop.SETTLE_INTERVAL:.6e}" in text
    assert "abs(offset - previous) < 5e-13 and c1_move < 1.9200e-04 and lc_now > 0.855" in text
    assert "    let c1_move = abs(c1_now - c1_at[checks - 6])" in text
    assert ("meas tran fb_delay trig v(refsrc) val=0.855 rise=last targ v(xpll.fb) val=0.855 rise=last"
            in text)
    assert "let offset = fb_delay + 5.000000e-11" in text
    assert lines[-2] == "wrdata settling.txt v(ref) v(xpll.fb) v(refsrc)"

    # The transient outlasts every check
    stop = float(text.split("tran ")[1].split()[1].rstrip("p")) * 1e-12
    assert stop > first + 7 * loop.SETTLE_INTERVAL
    with pytest.raises(measure.MeasureError):
        loop.settling_control(edges[edges < 200e-9], ["v(ref)", "v(refsrc)"], "settling", 1.71)
    with pytest.raises(measure.MeasureError, match="refsrc"):
        loop.settling_control(edges, ["v(ref)", "v(xpll.fb)"], "settling", 1.71)


def halt_offset(tmp_path, ref_rise, fb_rise, vdd=1.89):
    """Offset that the settling run's halt reads from one reference source rise and one feedback rise."""
    stop = ref_rise + loop.PERIOD / 2
    fb = f"0 0 {stop * 1e12 + 10:.4f}p 0"
    if fb_rise is not None:
        fb = (f"0 0 {(fb_rise - 50e-12) * 1e12:.4f}p 0 {(fb_rise + 50e-12) * 1e12:.4f}p {vdd:g} "
              f"{stop * 1e12 + 10:.4f}p {vdd:g}")
    deck = "\n".join([
        "* settling halt offset",
        f"vrefsrc refsrc 0 pwl({loop_lock.clock_pwl([ref_rise], vdd, stop)})",
        "rrefsrc refsrc 0 1k",
        ".subckt holder tie",
        f"vfb fb 0 pwl({fb})",
        "rfb fb tie 1k",
        ".ends",
        "xpll 0 holder",
        ".control",
        "set numdgt=12",
        f"tran 200p {stop * 1e12:.1f}p 0 200p uic",
        *loop.halt_offset_lines(vdd),
        "print offset",
        "quit",
        ".endc",
        ".end"]) + "\n"
    return spice.measured(spice.run(deck, tmp_path, "halt"), "offset")


def test_halt_offset_keeps_sub_picosecond_moves_late_in_the_run(tmp_path):
    print("checking the settling run's halt reading on ngspice ...")
    ref_rise = 1506.7992345e-9

    # A feedback rise that lags and one that leads, each 0.62 ps apart, past 1.5 us
    lag = 177.1234e-12
    first = halt_offset(tmp_path, ref_rise, ref_rise + lag)
    second = halt_offset(tmp_path, ref_rise, ref_rise + lag - 0.62e-12)
    assert first == pytest.approx(lag, abs=0.02e-12)
    assert second - first == pytest.approx(-0.62e-12, abs=0.02e-12)
    assert halt_offset(tmp_path, ref_rise, ref_rise - 31.4e-12) == pytest.approx(-31.4e-12, abs=0.02e-12)


def test_period_error_over_eight_periods():
    print("checking the start-up frequency error ...")
    period = loop_lock.PERIOD * (1 + 20e-6)
    early = 45e-9 + 10.3e-9 * np.arange(3)
    rises = np.concatenate([early, early[-1] + period * np.arange(1, 9)])
    assert loop_lock.period_error(rises, 40e-9) == pytest.approx(20e-6, rel=1e-6)
    slow = early[-1] + loop_lock.PERIOD * (1 - 40e-6) * np.arange(1, 9)
    assert loop_lock.period_error(np.concatenate([early, slow]), 40e-9) == pytest.approx(-40e-6, rel=1e-6)

    # Four periods would read the early, faster ring as well
    assert loop_lock.period_error(rises, 40e-9, count=10) > 1e-3
    assert loop_lock.FREQUENCY_PERIODS == 8 and loop_lock.FREQUENCY_TOLERANCE == pytest.approx(20e-6)


def test_period_error_needs_nine_rises():
    with pytest.raises(loop_lock.LockError):
        loop_lock.period_error(45e-9 + 10e-9 * np.arange(8), 40e-9)
    with pytest.raises(loop_lock.LockError):
        loop_lock.period_error(45e-9 + 10e-9 * np.arange(12), 100e-9)


def test_corrected_vctrl_reaches_twenty_ppm():
    print("checking the start-up passes converge ...")

    # A bent curve, run pass by pass as start_up does
    def period(vctrl):
        return 8 / (800e6 * (1 + 0.35 * (vctrl - 0.9) + 0.2 * (vctrl - 0.9) ** 2))

    v_now, before = 0.95, (None, None)
    for _ in range(loop_lock.FREQUENCY_PASSES):
        error = period(v_now) / loop_lock.PERIOD - 1
        if abs(error) <= loop_lock.FREQUENCY_TOLERANCE:
            break
        v_next = loop_lock.corrected_vctrl(v_now, period(v_now), 0.33 * 800e6, *before)
        before, v_now = (v_now, period(v_now)), v_next
    assert abs(period(v_now) / loop_lock.PERIOD - 1) <= 20e-6
    assert v_now == pytest.approx(0.9, abs=1e-4)


def test_source_offsets_before_the_end():
    print("checking offsets against the reference source ...")
    source = 5e-9 + 10e-9 * np.arange(60)
    fb = source + 70e-12 + 0.2e-12 * np.arange(60)
    offsets = loop.source_offsets(source, fb, 405e-9)
    assert offsets.size == 35
    assert offsets[0] == pytest.approx(71.0e-12) and offsets[-1] == pytest.approx(77.8e-12)
    assert loop.offset_move(offsets) == pytest.approx(1.0e-12)
    assert loop.offset_move(loop.source_offsets(source, source - 70e-12 - 0.2e-12 * np.arange(60), 405e-9)) \
        == pytest.approx(-1.0e-12)
    with pytest.raises(measure.MeasureError):
        loop.source_offsets(source, [], 405e-9)
    with pytest.raises(measure.MeasureError):
        loop.source_offsets(source, fb, 40e-9)


def test_settling_c1_move_inside_the_still_limit():
    print("checking the settling run's C1 stop level ...")
    move = loop.settling_c1_move()
    assert move == pytest.approx(0.192e-3)
    assert loop.tail_offset(move / loop.HOLD) == pytest.approx(0.8 * loop.TAIL_LIMIT)


def test_halt_offset_without_a_feedback_rise_fails(tmp_path):
    print("checking that a halt with no feedback rise fails ...")
    with pytest.raises(spice.SpiceError):
        halt_offset(tmp_path, 1506.7992345e-9, None)
