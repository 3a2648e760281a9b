"""Step comparison tests"""

import numpy as np
import pytest

from model import compare
from test_model_cases import params

PERIOD = 10e-9
STEP = 1e-9


def train(response, offset=30e-12, cycles=80, at=20):
    """Reference edges with a step at cycle at, and feedback edges that follow response(k)."""
    reference = np.arange(cycles) * PERIOD + 5e-9
    reference[at:] += STEP
    movement = np.array([0.0 if k < at else response(k - at) for k in range(cycles)])
    feedback = np.arange(cycles) * PERIOD + 5e-9 + offset + movement
    return reference, feedback


def test_identical_trains_agree():
    first = train(lambda k: STEP * (1 - np.exp(-k / 10)))
    assert compare.compare(first, first, STEP, 50).error_pct == pytest.approx(0.0, abs=1e-9)


def test_known_difference_either_order():
    print("checking a known 20% gap ...")
    fast = train(lambda k: STEP * (1 - np.exp(-k / 5)), offset=-40e-12)
    slow = train(lambda k: STEP * (1 - 0.8 * np.exp(-k / 5)), offset=70e-12)
    for a, b in ((fast, slow), (slow, fast)):
        result = compare.compare(a, b, STEP, 50)
        assert result.error_pct == pytest.approx(20.0, rel=1e-6)
        assert result.worst_cycle == 0


def test_movement_starts_at_zero_and_reaches_the_step():
    reference, feedback = train(lambda k: STEP * (1 - np.exp(-k / 5)))
    result = compare.response(reference, feedback, STEP, 50)
    assert result.step_index == 20
    assert result.movement_s[0] == pytest.approx(0.0, abs=1e-15)
    assert result.movement_s[-1] == pytest.approx(STEP, rel=1e-3)


def test_a_reversed_response_shows_double_the_step():
    good = train(lambda k: STEP * (1 - np.exp(-k / 5)))
    reversed_sign = train(lambda k: -STEP * (1 - np.exp(-k / 5)))
    assert compare.compare(good, reversed_sign, STEP, 50).error_pct == pytest.approx(200.0, rel=0.01)


def test_bad_trains_fail():
    reference, feedback = train(lambda k: STEP)
    with pytest.raises(compare.CompareError):
        compare.response(reference, feedback[::-1], STEP, 50)
    with pytest.raises(compare.CompareError):
        compare.response(reference, np.where(np.arange(80) == 5, np.nan, feedback), STEP, 50)
    with pytest.raises(compare.CompareError):
        compare.response(reference + np.where(np.arange(80) >= 50, STEP, 0.0), feedback, STEP, 20)
    with pytest.raises(compare.CompareError):
        compare.response(reference, feedback, STEP, 70)
    with pytest.raises(compare.CompareError):
        compare.response(np.arange(80) * PERIOD, feedback, STEP, 20)


def test_model_follows_a_step():
    print("checking the model's step response ...")
    reference, feedback = compare.model_edges(params(), 6, 1, 8, 0.8875, STEP, 100, 60)
    result = compare.response(reference, feedback, STEP, 60)
    assert result.step_index == 100
    assert result.movement_s[0] == pytest.approx(0.0, abs=20e-12)
    assert 0.9 * STEP < result.movement_s[-1] < 1.3 * STEP


def test_edges_past_the_window_are_left_alone():
    reference, feedback = train(lambda k: STEP * (1 - np.exp(-k / 5)))
    result = compare.response(reference, feedback[:-3], STEP, 50)
    assert result.movement_s.size == 50
