"""Band search tests"""

import math
import re
from pathlib import Path

import pytest

from model import search
from model.loop import SampledLoop, ladder_resistance
from model.params import load
from test_model_cases import band_curves, params

ROOT = Path(__file__).resolve().parents[1]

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
    result = search.band_search(counter(band_curves(base_hz=480e6, gain_per_v=0.3)), 7)
    assert not result.cal_fail
    assert result.band == 9
    assert len(result.counts) == 8
    assert [entry[:2] for entry in result.counts[:4]] == [(8, 1), (12, 1), (10, 1), (9, 1)]
    assert [entry[:2] for entry in result.counts[4:6]] == [(8, 1), (9, 1)]
    assert result.counts[-2][1:2] == (0,) and result.counts[-1][1:2] == (2,)
    assert result.gain == result.counts[-1][2] - result.counts[-2][2]
    assert result.code == search.nearest_code(0.198 * 112 / result.gain)


def test_successive_approximation_sets_every_bit():
    # Counts rise 6 a band and 12 a preset level, with the floor band at exactly 96
    for floor in range(16):
        trials = []

        def count(band, psel):
            trials.append(band)
            return 96 + 6 * (band - floor) + 12 * (psel - 1)
        result = search.band_search(count, 6)
        expected = [(floor >> (bit + 1) << (bit + 1)) | (1 << bit) for bit in (3, 2, 1, 0)]
        print(f"floor band {floor}: trials {trials[:4]}, chose {result.band}")
        assert trials[:4] == expected
        assert result.band == floor
        assert not result.cal_fail


def test_edge_band_is_reached():
    # Only the top band holds 800 MHz, so the neighbour would be band 16
    curves = band_curves(base_hz=390e6, gain_per_v=0.3)
    result = search.band_search(counter(curves), 8)
    assert result.band == 15
    assert not result.cal_fail
    assert len(result.counts) == 7


def test_target_outside_every_band_fails():
    # Band 15 has no neighbour above, so no further windows are counted
    result = search.band_search(counter(band_curves(base_hz=150e6)), 8)
    assert result.cal_fail
    assert result.code is None
    assert result.band == 15
    assert len(result.counts) == 7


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
    # Successive approximation ends on band 5 (100), and band 6 (116) lies nearer 112
    table = {(8, 1): 140, (4, 1): 90, (6, 1): 116, (5, 1): 100, (6, 0): 90, (6, 2): 150}
    assert search.band_search(table_counter(table), 7).band == 6


def test_nearer_band_keeps_band_on_a_tie():
    # Band 5 and band 6 both lie 12 from 112
    table = {(8, 1): 140, (4, 1): 90, (6, 1): 124, (5, 1): 100, (5, 0): 80, (5, 2): 140}
    result = search.band_search(table_counter(table), 7)
    assert result.band == 5
    assert result.gain == 60


def test_nearer_band_looks_down_from_the_target():
    # Band 10 counts exactly 112, so its lower neighbour is counted and band 10 kept
    table = {(8, 1): 100, (12, 1): 130, (10, 1): 112, (11, 1): 120, (9, 1): 104, (10, 0): 90, (10, 2): 140}
    result = search.band_search(table_counter(table), 7)
    assert result.band == 10
    assert [entry[0] for entry in result.counts] == [8, 12, 10, 11, 10, 9, 10, 10]


# Band 9 counts 104 and band 10 counts 121 at half of VDD, so band 9 is nearer 112
NEIGHBOURS = {(8, 1): 95, (12, 1): 150, (10, 1): 121, (9, 1): 104}


def test_neighbour_above_is_taken_when_it_holds_the_target():
    table = dict(NEIGHBOURS)
    table.update({(9, 0): 96, (9, 2): 111, (10, 0): 110, (10, 2): 131})
    result = search.band_search(table_counter(table), 7)
    assert not result.cal_fail
    assert result.band == 10
    assert result.gain == 21
    assert result.code == search.nearest_code(0.198 * 112 / 21)
    assert [entry[:2] for entry in result.counts[-4:]] == [(9, 0), (9, 2), (10, 0), (10, 2)]
    assert len(result.counts) == 10


def test_neighbour_above_is_not_taken_when_it_misses_the_target():
    # Band 10 starts at 113, so 112 lies between the two bands
    table = dict(NEIGHBOURS)
    table.update({(9, 0): 96, (9, 2): 111, (10, 0): 113, (10, 2): 131})
    result = search.band_search(table_counter(table), 7)
    assert result.cal_fail
    assert result.code is None
    assert result.band == 9
    assert result.gain == 15
    assert len(result.counts) == 10


def test_neighbour_below_is_taken_when_it_holds_the_target():
    # Band 9 counts 113 at 1/3 of VDD, so band 8 is counted and holds 112
    table = dict(NEIGHBOURS)
    table.update({(9, 0): 113, (9, 2): 130, (8, 0): 90, (8, 2): 112})
    result = search.band_search(table_counter(table), 7)
    assert not result.cal_fail
    assert result.band == 8
    assert result.gain == 22
    assert [entry[:2] for entry in result.counts[-4:]] == [(9, 0), (9, 2), (8, 0), (8, 2)]


def test_neighbour_below_is_not_taken_when_it_misses_the_target():
    table = dict(NEIGHBOURS)
    table.update({(9, 0): 113, (9, 2): 130, (8, 0): 90, (8, 2): 111})
    result = search.band_search(table_counter(table), 7)
    assert result.cal_fail
    assert result.band == 9
    assert result.gain == 17
    assert len(result.counts) == 10


def test_neighbour_scale_is_still_judged():
    # Band 10 holds the target but spreads only 4 counts, which wants a scale far over 1.5
    table = dict(NEIGHBOURS)
    table.update({(9, 0): 96, (9, 2): 111, (10, 0): 110, (10, 2): 114})
    result = search.band_search(table_counter(table), 7)
    assert result.cal_fail
    assert result.band == 10
    assert result.scale > 1.5 * 1.15


def test_bottom_band_has_no_neighbour_below():
    # Every band counts over 96 at 1/3 of VDD, so the search ends on band 0 and fails
    table = {(band, psel): 100 + 10 * band + 5 * psel for band in range(16) for psel in range(3)}
    result = search.band_search(table_counter(table), 6)
    assert result.cal_fail
    assert result.band == 0
    assert [entry[:2] for entry in result.counts] == [(8, 1), (4, 1), (2, 1), (1, 1), (0, 1), (0, 0), (0, 2)]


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
    expected = float(loop.curves[10](1.2)) * 512 / (32 * 100e6)
    assert abs(count(10, 2) - expected) <= 1


def test_gap_matches_the_logic():
    text = (ROOT / "rtl" / "pll_ctrl.sv").read_text()
    found = re.findall(r"localparam int GAP_CYCLES\s*=\s*(\d+);", text)
    assert len(found) == 1, "pll_ctrl.sv must set GAP_CYCLES once"
    assert int(found[0]) == search.GAP_CYCLES
    found = re.findall(r"localparam int WINDOW_CYCLES\s*=\s*(\d+);", text)
    assert found == [str(search.WINDOW_CYCLES)]


def test_gap_covers_five_preset_time_constants():
    recorded = sorted((ROOT / "tests" / "cases").glob("model_params_*.json"))
    assert len(recorded) == 3
    for path in recorded:
        loaded = load(path)
        slowest = max(ladder_resistance(loaded.r1_ohm, psel) for psel in range(3)) * (loaded.c1_f + loaded.c2_f)
        print(f"{loaded.corner}: slowest preset time constant {slowest * 1e9:.0f} ns")
        assert search.GAP_CYCLES / loaded.fref_hz >= 5 * slowest


def test_counted_vctrl_settles_within_the_gap():
    # After a step from 2/3 to 1/3 of VDD the window must open within 1% of the 0.6 V step
    loop = SampledLoop(params())
    loop.set_controls(10, 8, 1, False, False, True, 2)
    loop.start(1.2, False, 0.0)
    cycles = []
    step = loop.step
    loop.step = lambda: cycles.append(step()) or cycles[-1]
    count = search.loop_counter(loop)(10, 0)
    window = [cycle.vctrl_v for cycle in cycles[search.GAP_CYCLES:]]
    assert len(window) == search.WINDOW_CYCLES
    print(f"vctrl {window[0]:.4f} V at the window's start, mean {sum(window) / len(window):.4f} V")
    assert 0 < window[0] - 0.6 < 0.006
    expected = float(loop.curves[10](0.6)) * 512 / (32 * 100e6)
    assert abs(count - expected) <= 1


@pytest.mark.parametrize("gap, window", [(-1, 512), ("352", 512), (35.2, 512), (True, 512), (352, 0),
                                         (352, -512), (352, None)])
def test_loop_counter_rejects_garbled_cycles(gap, window):
    with pytest.raises(search.SearchError):
        search.loop_counter(SampledLoop(params()), gap, window)
