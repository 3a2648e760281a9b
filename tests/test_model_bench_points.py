"""Model bench tuning points"""

import math

import numpy as np
import pytest

from sukvane.benches import model as bench


def test_moved_points_lie_every_0_2_volts_across_the_window():
    print("checking the tuning points at the other temperatures ...")
    assert bench.moved_points() == pytest.approx([0.5, 0.7, 0.9, 1.1, 1.3])
    assert bench.window_grid(0.4) == pytest.approx([0.5, 0.9, 1.3])


def test_corner_points_stay_every_0_1_volts_with_the_presets():
    print("checking the tuning points at the corner's temperature ...")
    assert bench.tuning_points(1.8) == pytest.approx([0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3])
    assert bench.tuning_points(1.71) == pytest.approx([0.5, 0.57, 0.6, 0.7, 0.8, 0.855, 0.9, 1.0, 1.1,
                                                       1.14, 1.2, 1.3])
    for vdd in (1.71, 1.8, 1.89):
        assert set(bench.moved_points()) <= set(bench.tuning_points(vdd))


def test_window_grid_refuses_a_step_that_does_not_fit():
    print("checking that a garbled grid step is refused ...")
    for step in (0.3, 0.0, -0.1, 1.0, math.nan, True, "0.1", None):
        with pytest.raises(bench.BenchError):
            bench.window_grid(step)


def test_preset_points_refuse_a_garbled_supply():
    print("checking that a garbled supply is refused ...")
    for vdd in (0.0, -1.8, math.nan, math.inf, "1.8", None):
        with pytest.raises(bench.BenchError):
            bench.preset_points(vdd)


def test_one_sweep_measures_each_vctrl_once():
    print("checking that the one tuning sweep holds no vctrl twice ...")
    for vdd in (1.71, 1.8, 1.89):
        points = np.array(bench.tuning_points(vdd))
        assert np.all(np.diff(points) > 1e-6)
