"""Loop bench's step against the model"""

import numpy as np
import pytest

from model import compare
from sukvane import measure
from sukvane.benches import loop
from test_model_cases import params

STEP = loop.STEP_S
GAIN = 180e6


def test_level_change_known_and_order():
    print("checking the vctrl change across the step ...")
    time_s = np.linspace(0, 400e-9, 4001)
    vctrl = 0.9 - 4e-3 * (time_s > 200e-9)
    assert loop.level_change(time_s, vctrl, 200e-9, 50e-9, 100e-9) == pytest.approx(-4e-3, rel=1e-2)
    assert loop.level_change(time_s, -vctrl, 200e-9, 50e-9, 100e-9) == pytest.approx(4e-3, rel=1e-2)
    assert loop.level_change(time_s, vctrl, 100e-9, 50e-9, 50e-9) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        loop.level_change(time_s, vctrl, 380e-9, 50e-9, 100e-9)
    with pytest.raises(measure.MeasureError):
        loop.level_change(time_s, vctrl[:-1], 200e-9, 50e-9, 100e-9)


def test_step_correction_sign():
    print("checking the step correction's sign ...")
    cycles = np.arange(60)
    movement = STEP * (1 - np.exp(-cycles / 8))
    result = loop.step_correction(movement, STEP, -3e-3)
    assert result.right
    assert result.start == pytest.approx(-STEP) and result.end == pytest.approx(-STEP * np.exp(-59 / 8))

    # vctrl rising, a response away from the step, or one that stays put, are wrong
    assert not loop.step_correction(movement, STEP, 3e-3).right
    assert not loop.step_correction(-movement, STEP, -3e-3).right
    assert not loop.step_correction(0.1 * movement, STEP, -3e-3).right

    # An earlier reference wants vctrl up
    assert loop.step_correction(-movement, -STEP, 3e-3).right
    assert not loop.step_correction(-movement, -STEP, -3e-3).right
    with pytest.raises(measure.MeasureError):
        loop.step_correction([], STEP, -3e-3)
    with pytest.raises(measure.MeasureError):
        loop.step_correction(movement, STEP, None)


def model_run(settle=10, response=60):
    """Model edges, as a transistor run would give them, and the bench's model."""
    model = loop.Model(params(), 6, 1, 0.8875)
    reference, feedback = compare.model_edges(model.params, model.band, model.code, loop.DIVIDE, model.vctrl,
                                              STEP, settle, response)
    return model, reference, feedback


def vctrl_wave(reference, change):
    time_s = np.linspace(reference[0] - 20e-9, reference[-1] + 20e-9, 20001)
    return time_s, 0.8875 + change * (time_s > reference[10] - STEP - 5e-9)


def test_step_figures_agree_with_the_model(tmp_path):
    print("checking the step comparison ...")
    model, reference, feedback = model_run()
    time_s, vctrl = vctrl_wave(reference, -3e-3)
    figures = loop.step_figures(reference, feedback, time_s, vctrl, model, tmp_path, "tt")
    assert figures.comparison.error_pct == pytest.approx(0.0, abs=1e-6)
    assert figures.comparison.first.movement_s.size == 59
    assert figures.vctrl_change == pytest.approx(-3e-3, rel=0.02)
    assert figures.correction.right
    saved = np.load(tmp_path / "step_response.npz")
    assert saved["transistor_s"] == pytest.approx(saved["model_s"])
    assert float(saved["step_s"]) == STEP


def test_step_figures_see_a_known_gap(tmp_path):
    print("checking a known gap against the model ...")
    model, reference, feedback = model_run()

    # Feedback that moves 10% of the step less than the model's from the step on, and a slower one
    index = compare.step_index(reference, STEP)
    for share in (0.1, 0.25):
        moved = feedback.copy()
        after = moved >= reference[index] - loop.PERIOD / 2
        moved[after] -= share * STEP
        time_s, vctrl = vctrl_wave(reference, -3e-3)
        figures = loop.step_figures(reference, moved, time_s, vctrl, model, tmp_path, "ss")
        assert figures.comparison.error_pct == pytest.approx(share * 100, rel=0.02)


def test_step_figures_refuse_garbled_runs(tmp_path):
    model, reference, feedback = model_run()
    time_s, vctrl = vctrl_wave(reference, -3e-3)
    with pytest.raises(compare.CompareError):
        loop.step_figures(reference - np.where(np.arange(reference.size) >= 10, STEP, 0.0), feedback,
                          time_s, vctrl, model, tmp_path, "tt")
    with pytest.raises(compare.CompareError):
        loop.step_figures(reference, feedback[::-1], time_s, vctrl, model, tmp_path, "tt")
    with pytest.raises(measure.MeasureError):
        loop.step_figures(reference, feedback, time_s[:100], vctrl[:100], model, tmp_path, "tt")


def settled_run():
    """A settling run that ended still, as two_runs reads it."""
    source = 55e-9 + loop.PERIOD * np.arange(300)
    result = measure.LockResult(True, True, 1, 28e-12, 2e-12, 1e-6, 30)
    return loop.PresetRun({}, result, source, np.full(300, 28e-12), source + 0.2e-9, source + 28e-12, source,
                          float(source[-1] + loop.PERIOD / 2), 800e6, 0.0, 600.0)


def sidebands(time_s, lower_dbc, upper_dbc):
    """An 800 MHz output of 0.8 V amplitude with reference sidebands at the given levels."""
    carrier = 2 * np.pi * loop.TARGET_HZ * time_s
    offset = 2 * np.pi * loop.REFERENCE_HZ * time_s
    return 0.9 + 0.8 * (np.cos(carrier) + 10 ** (lower_dbc / 20) * np.cos(carrier - offset + 1.0)
                        + 10 ** (upper_dbc / 20) * np.cos(carrier + offset + 2.0))


def locked_pair(plain_offsets, step_settle=10, response=60, lock_start=52.4e-9):
    """A plain run of the given offsets and a step run of the model's edges, from one start-up."""
    plates = {"xpll.xring.b3_p1": 0.965, "xpll.xring.b3_n1": 0.960}
    start = loop.loop_lock.StartUp(0.955, np.array([]), loop.PERIOD, 0.2e-9, {}, dict(plates), 2, plates,
                                   800.1e6, {"xpll.xring.b3_p1": 0.968, "xpll.xring.b3_n1": 0.967})
    count = len(plain_offsets)
    reference = lock_start + loop.PERIOD * np.arange(count)
    time_s = np.linspace(0, reference[-1] + 0.75 * loop.PERIOD, 20001)
    data = {"time": time_s, "v(vctrl)": 0.955 + 1e-3 * np.cos(2 * np.pi * loop.REFERENCE_HZ * time_s + 0.2),
            "i(vsupply)": np.full_like(time_s, -5e-3), loop.OUTPUT: sidebands(time_s, -45, -38)}
    plain = loop.loop_lock.LockedRun(reference, reference + np.asarray(plain_offsets), lock_start,
                                     lock_start + count * loop.PERIOD - loop.PERIOD / 2, 0.955, data, start, count)
    model, model_reference, model_feedback = model_run(step_settle, response)
    shift = lock_start - model_reference[0]
    reference, feedback = model_reference + shift, model_feedback + shift
    time_s, vctrl = vctrl_wave(reference, -3e-3)
    data = {"time": time_s, "v(vctrl)": vctrl}
    stepped = loop.loop_lock.LockedRun(reference, feedback, lock_start, reference[step_settle] - STEP - loop.PERIOD / 2,
                                       0.955, data, start, step_settle)
    return model, loop.TwoRuns(settled_run(), plain, 21.7e-12, 0.967, 0.12, stepped)


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_two_runs_take_each_figure_from_its_run(tmp_path):
    print("checking the figures of the plain run and the step run ...")
    offsets = 1e-12 * (21.7 + 4.1 * np.exp(-np.arange(35) / 4))
    model, runs = locked_pair(offsets)
    outcome = loop.two_runs(tmp_path, runs, 1.71, model, "ss", GAIN)
    found = figures(outcome.lines)
    assert outcome.locked and outcome.static_valid
    assert outcome.static == pytest.approx(np.mean(offsets[-5:]))
    assert found["locked_plain_cycles"] == 35 and found["locked_ref_rises"] == 35 and found["locked_fb_rises"] == 35
    assert found["locked_first_offset_ps"] == pytest.approx(25.8, abs=0.05)
    assert found["locked_fit_error_mv"] == pytest.approx(-12.0)
    assert found["power_mw"] == pytest.approx(8.55)
    assert found["locked_step_plain_cycles"] == 10 and found["locked_step_ref_rises"] == 10
    assert found["model_step_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert found["step_correction_right"] == 1
    assert found["locked_startup_passes"] == 2 and found["locked_ring_mhz"] == pytest.approx(800.1)
    assert found["locked_plate_charge_mean_mv"] == pytest.approx(-5.0)
    assert found["locked_plate_charge_worst_mv"] == pytest.approx(-7.0)
    assert found["ref_spur_lower_dbc"] == pytest.approx(-45, abs=0.05)
    assert found["ref_spur_upper_dbc"] == pytest.approx(-38, abs=0.05)
    assert found["ref_spur_dbc"] == pytest.approx(-38, abs=0.05)
    assert found["ref_spur_vctrl_ripple_uv"] == pytest.approx(1000, rel=0.01)
    assert found["ref_spur_predicted_dbc"] == pytest.approx(20 * np.log10(GAIN * 1e-3 / 200e6), abs=0.1)

    # The model settles on its own offset, so the shift is its last three offsets less the plain run's
    reference, feedback = runs.stepped.ref_rises, runs.stepped.fb_rises
    before = compare.feedback_offsets(reference[7:10], feedback)
    assert found["locked_step_baseline_shift_ps"] == pytest.approx((np.mean(before) - outcome.static) * 1e12, abs=0.06)
    assert any(line.startswith("run locked_step_*, model_step_error_pct, step_correction_right: the step run")
               for line in outcome.lines)
    assert any(line.startswith("run power_mw: the plain run") for line in outcome.lines)


def test_two_runs_fail_on_a_miscounted_run(tmp_path):
    print("checking the counts of both runs ...")
    offsets = np.full(35, 21.7e-12)

    # An extra feedback rise in the step run's plain cycles clears the lock verdict only, and a
    # missing one leaves that cycle without an offset
    model, runs = locked_pair(offsets)
    extra = runs.stepped.ref_rises[4] + 0.3 * loop.PERIOD
    runs.stepped.fb_rises = np.sort(np.append(runs.stepped.fb_rises, extra))
    outcome = loop.two_runs(tmp_path, runs, 1.71, model, "ss", GAIN)
    assert not outcome.locked and outcome.static_valid
    model, runs = locked_pair(offsets)
    runs.stepped.fb_rises = np.delete(runs.stepped.fb_rises, 4)
    with pytest.raises(compare.CompareError):
        loop.two_runs(tmp_path, runs, 1.71, model, "ss", GAIN)

    # A missing one in the plain run clears both
    model, runs = locked_pair(offsets)
    runs.locked.fb_rises = np.delete(runs.locked.fb_rises, 20)
    outcome = loop.two_runs(tmp_path, runs, 1.71, model, "ss", GAIN)
    assert not outcome.locked and not outcome.static_valid

    # A printed count that the reference does not show fails
    for run in ("locked", "stepped"):
        model, runs = locked_pair(offsets)
        getattr(runs, run).plain += 5
        with pytest.raises(loop.loop_lock.LockError):
            loop.two_runs(tmp_path, runs, 1.71, model, "ss", GAIN)


def test_plain_spur_needs_a_long_enough_run_and_its_output(tmp_path):
    print("checking that the spur needs twenty periods in lock and the output ...")
    _, runs = locked_pair(np.full(35, 21.7e-12))
    spur = loop.plain_spur(runs.locked, GAIN)
    assert spur.stop - spur.start == pytest.approx(loop.SPUR_CYCLES * loop.PERIOD)
    assert spur.start >= runs.locked.lock_start
    with pytest.raises(measure.MeasureError, match="fewer than"):
        loop.plain_spur(runs.locked, GAIN, cycles=36)
    del runs.locked.data[loop.OUTPUT]
    with pytest.raises(measure.MeasureError, match="missing"):
        loop.plain_spur(runs.locked, GAIN)
