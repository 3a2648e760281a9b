"""Band search tests"""

import math

import pytest

from model import search
from model.loop import SampledLoop
from test_model_cases import band_curves, params

LEVELS = {0: 0.6, 1: 0.9, 2: 1.2}


def counter(curves):
    """Window counts of fb4 from tuning curves, as the logic would see them."""
    import numpy as np

    def count(band, psel):
        vctrl, frequency = curves[band]
        return int(math.floor(np.interp(LEVELS[psel], vctrl, frequency) * 512 / (32 * 100e6)))
    return count


def test_search_picks_band_and_code():
    print("checking a search in the middle of the range ...")
    result = search.band_search(counter(band_curves(gain_per_v=0.3)), 7)
    assert not result.cal_fail
    assert result.band == 4
    assert len(result.counts) == 7
    assert [entry[:2] for entry in result.counts[:3]] == [(4, 1), (6, 1), (5, 1)]
    assert result.counts[-2][1:2] == (0,) and result.counts[-1][1:2] == (2,)
    assert result.gain == result.counts[-1][2] - result.counts[-2][2]
    assert result.code == search.nearest_code(0.198 * 112 / result.gain)


def test_edge_band_is_reached():
    # Only the top band holds 800 MHz, so the neighbour would be band 8
    curves = band_curves(base_hz=420e6, gain_per_v=0.3)
    result = search.band_search(counter(curves), 8)
    assert result.band == 7
    assert not result.cal_fail
    assert len(result.counts) == 6


def test_target_outside_every_band_fails():
    result = search.band_search(counter(band_curves(base_hz=150e6)), 8)
    assert result.cal_fail
    assert result.code is None


def test_scale_outside_code_range_is_an_error_not_a_clamp():
    # Kvco/f near 1.4 /V wants a scale near 0.3, far under code 00
    result = search.band_search(counter(band_curves(gain_per_v=1.4)), 7)
    assert result.cal_fail
    assert result.code is None
    assert result.scale < 0.75 / 1.15
    low = search.band_search(counter(band_curves(gain_per_v=0.12)), 7)
    assert low.cal_fail and low.scale > 1.5 * 1.15


@pytest.mark.parametrize("scale, code", [(0.75, 0), (0.86, 0), (0.87, 1), (1.0, 1), (1.12, 2),
                                         (1.37, 3), (1.5, 3), (1.72, 3), (0.66, 0)])
def test_nearest_code_in_log(scale, code):
    assert search.nearest_code(scale) == code


@pytest.mark.parametrize("scale", [0.64, 1.74, 0.0])
def test_nearest_code_refuses_outside_range(scale):
    assert search.nearest_code(scale) is None


def table_counter(table):
    return lambda band, psel: table[band, psel]


def test_nearer_band_takes_the_neighbour_when_nearer():
    # Successive approximation ends on band 2 (100), and band 3 (116) lies nearer 112
    table = {(4, 1): 130, (2, 1): 100, (3, 1): 116, (3, 0): 90, (3, 2): 150}
    assert search.band_search(table_counter(table), 7).band == 3


def test_nearer_band_keeps_band_on_a_tie():
    # Band 2 and band 3 both lie 12 from 112
    table = {(4, 1): 130, (2, 1): 100, (3, 1): 124, (2, 0): 80, (2, 2): 140}
    result = search.band_search(table_counter(table), 7)
    assert result.band == 2
    assert result.gain == 60


def test_nearer_band_looks_down_from_the_target():
    # Band 6 counts exactly 112, so its lower neighbour is counted and band 6 kept
    table = {(4, 1): 100, (6, 1): 112, (7, 1): 120, (5, 1): 104, (6, 0): 90, (6, 2): 140}
    result = search.band_search(table_counter(table), 7)
    assert result.band == 6
    assert [entry[0] for entry in result.counts] == [4, 6, 7, 6, 5, 6, 6]


def test_search_rejects_bad_counts_and_divides():
    with pytest.raises(search.SearchError):
        search.band_search(lambda band, psel: 12.5, 7)
    with pytest.raises(search.SearchError):
        search.band_search(lambda band, psel: -1, 7)
    with pytest.raises(search.SearchError):
        search.band_search(counter(band_curves()), 5)


def test_loop_counter_matches_the_curve():
    loop = SampledLoop(params())
    count = search.loop_counter(loop)
    expected = float(loop.curves[5](1.2)) * 512 / (32 * 100e6)
    assert abs(count(5, 2) - expected) <= 1
