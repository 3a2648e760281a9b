"""Loop bench's step against the model"""

import numpy as np
import pytest

from model import compare
from sukvane import measure
from sukvane.benches import loop
from test_model_cases import params

STEP = loop.STEP_S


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
