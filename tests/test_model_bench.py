"""Model bench arithmetic"""

import numpy as np
import pytest

from sukvane.benches import model as bench


def test_time_constant_of_a_known_rise():
    print("checking the range detector's time constant fit ...")
    time = np.linspace(0, 1.2e-6, 1201)
    for tau in (75e-9, 150e-9):
        value = np.where(time > 100e-9, 1.8 * (1 - np.exp(-(time - 100e-9) / tau)), 0.0)
        assert bench.rc_time_constant(time, value, 100e-9, 1.8) == pytest.approx(tau, rel=0.01)


def test_time_constant_refuses_a_flat_or_short_trace():
    time = np.linspace(0, 1.2e-6, 1201)
    with pytest.raises(bench.BenchError):
        bench.rc_time_constant(time, np.zeros_like(time), 100e-9, 1.8)
    with pytest.raises(bench.BenchError):
        bench.rc_time_constant(time[:5], time[:5], 100e-9, 1.8)
    with pytest.raises(bench.BenchError):
        bench.rc_time_constant(time, time, 100e-9, 0.0)


def test_tuning_points_hold_the_preset_levels():
    points = bench.tuning_points(1.71)
    for level in (0.57, 0.855, 1.14):
        assert min(abs(point - level) for point in points) < 1e-9
    assert points[0] == pytest.approx(0.5) and points[-1] == pytest.approx(1.3)
    assert np.all(np.diff(points) > 0)


def test_pump_codes_read_every_code_and_fail_on_a_gap():
    figures = {"pump": {f"fine_up_c{code}_900_ua": [10.0 + code, 15.0 + 5 * code] for code in range(4)}}
    assert bench.pump_codes(figures, "fine", "up") == pytest.approx([15e-6, 20e-6, 25e-6, 30e-6])
    del figures["pump"]["fine_up_c2_900_ua"]
    with pytest.raises(bench.BenchError):
        bench.pump_codes(figures, "fine", "up")


def test_other_temperatures():
    assert bench.other_temperatures(27.0) == [-40.0, 125.0]
    assert bench.other_temperatures(125.0) == [-40.0]
    assert bench.other_temperatures(-40.0) == [125.0]


def test_code_names():
    assert [bench.code_name(code) for code in range(4)] == ["00", "01", "10", "11"]


def test_nearest_allowed_code_only_stands_in_for_a_failed_search():
    from model.search import SearchResult
    assert bench.nearest_allowed_code(SearchResult(5, 2, [], 40, False, 1.2)) == 2
    assert bench.nearest_allowed_code(SearchResult(5, None, [], 60, True, 0.45)) == 0
    assert bench.nearest_allowed_code(SearchResult(5, None, [], 10, True, 2.1)) == 3
    assert bench.nearest_allowed_code(SearchResult(5, None, [], -3, True)) is None
