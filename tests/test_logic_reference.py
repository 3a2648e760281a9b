"""Tests of the band search outcomes that the logic testbench accepts"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

import loopsets  # noqa: E402
import reference  # noqa: E402


def ladder(first, step, spread):
    """Counts rising by step a band from first at half of VDD, spread below and above it."""
    counts = {}
    for band in range(16):
        middle = first + step * band
        counts[(band, 0)], counts[(band, 1)], counts[(band, 2)] = middle - spread, middle, middle + spread
    return counts


def test_exact_counts_give_one_outcome():
    # T = 128: band 4 counts 120, band 5 counts 130 and is nearer, d = 24, s = 1.056
    assert reference.outcomes(ladder(80, 10, 12), 8, slack=0) == {(5, False, 1, 24)}


def test_one_edge_a_window_moves_the_gain_only():
    found = reference.outcomes(ladder(80, 10, 12), 8)
    assert {item[0] for item in found} == {5}
    assert {item[1] for item in found} == {False}
    assert {item[3] for item in found} == {22, 23, 24, 25, 26}
    assert {item[2] for item in found} == {1, 2}


def test_count_on_the_target_settles_in_the_nearer_step():
    # Band 4 counts exactly 128, so successive approximation may end at 3 or 4
    found = reference.outcomes(ladder(88, 10, 12), 8)
    assert {item[0] for item in found} == {4}


def test_target_above_every_band_fails():
    # Band 15 counts 115 at 2/3 of VDD against a target of 128
    found = reference.outcomes(ladder(20, 6, 5), 8)
    assert {(item[0], item[1], item[2]) for item in found} == {(15, True, None)}


def test_code_for_gain():
    assert reference.code_for(24, 8) == 1
    assert reference.code_for(17, 6) == 2
    assert reference.code_for(60, 8) is None
    assert reference.code_for(0, 8) is None


def test_model_counts_rise_with_band_and_preset():
    counts = reference.window_counts(loopsets.development())
    assert all(counts[(band + 1, 1)] > counts[(band, 1)] for band in range(15))
    assert all(counts[(band, 0)] < counts[(band, 1)] < counts[(band, 2)] for band in range(16))
    # Band 0 runs at 440 MHz at half of VDD: 440e6 * 512 / 32 / 100e6 = 70.4 edges
    assert counts[(0, 1)] in (70, 71)


def test_plans_count_the_neighbour_between_bands():
    # Band 4 spans 120 to 126 and band 5 130 to 136, so 128 lies between them
    counts = ladder(83, 10, 3)
    assert reference.plans(counts, 8, slack=0) == {(4, True, 6, 4)}
    found = reference.plans(counts, 8)
    assert {item[1] for item in found} == {True}
    assert {item[3] for item in found} == {4}


def test_plans_without_the_neighbour():
    assert reference.plans(ladder(80, 10, 12), 8, slack=0) == {(5, False, 6, 2)}


def test_untuned_bands_are_left_out():
    # Only bands 3 to 6 carry counts, and no search within one edge a window leaves them
    counts = {key: value for key, value in ladder(80, 10, 12).items() if 3 <= key[0] <= 6}
    counts.update({(8, 1): 160})
    assert {item[0] for item in reference.outcomes(counts, 8)} == {5}
    assert reference.outcomes({(8, 1): 160}, 8) == set()
