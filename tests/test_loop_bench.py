"""Loop bench arithmetic"""

import numpy as np
import pytest

from sukvane import measure
from sukvane.benches import loop


def test_choose_band_nearest_in_ratio():
    print("checking band choice ...")
    assert loop.choose_band({0: 700e6, 1: 790e6, 2: 815e6}, 800e6) == 1
    assert loop.choose_band({2: 815e6, 1: 790e6, 0: 700e6}, 800e6) == 1
    assert loop.choose_band({3: 905e6, 4: 710e6}, 800e6) == 4


def test_choose_band_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        loop.choose_band({}, 800e6)
    with pytest.raises(measure.MeasureError):
        loop.choose_band({0: float("nan"), 1: 800e6}, 800e6)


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


def test_choose_code_follows_gain():
    print("checking pump code ...")
    assert loop.choose_code(0.33 * 800e6, 800e6) == (0, 1)
    assert loop.choose_code(0.85 * 800e6, 800e6) == (0, 0)
    assert loop.choose_code(0.22 * 800e6, 800e6) == (1, 1)
    assert loop.choose_code(0.27 * 800e6, 800e6) == (1, 0)
    with pytest.raises(measure.MeasureError):
        loop.choose_code(-1.0, 800e6)


def test_search_band_matches_exhaustive_choice():
    print("checking band search ...")
    for base in (520e6, 600e6, 700e6, 780e6, 820e6):
        table = {band: base * 1.09 ** band for band in range(8)}
        asked = []

        def frequency_at(band):
            asked.append(band)
            return table[band]

        assert loop.search_band(frequency_at, 800e6) == loop.choose_band(table, 800e6)
        assert len(set(asked)) <= 5
