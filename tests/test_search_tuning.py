"""Search tuning tests"""

import math

import numpy as np
import pytest

from model import search
from sukvane import search_tuning
from sukvane.search_tuning import TuningError, tune_search, window_count

VDD = 1.8


class FakeSimulator:
    """Known curves, log-linear in vctrl, recording every band it is asked to run."""

    def __init__(self, base_hz=480e6, step=1.044, gain_per_v=0.3, drop=None, shift=None):
        self.base_hz, self.step, self.gain_per_v = base_hz, step, gain_per_v
        self.drop, self.shift = drop, shift or {}
        self.calls = []

    def frequency(self, band, vctrl):
        return self.base_hz * self.step ** band * math.exp(self.gain_per_v * (vctrl - 0.9)) * self.shift.get(band, 1)

    def __call__(self, bands, levels, wave):
        self.calls.append((list(bands), list(levels), wave))
        curves = {}
        for band in bands:
            kept = [level for level in levels if self.drop != (band, level)]
            curves[band] = (np.array(kept), np.array([self.frequency(band, level) for level in kept]))
        return curves

    def asked(self):
        return [band for bands, _, _ in self.calls for band in bands]


def reference_band(fake, target):
    """Band that search takes on exact floor counts of the fake's curves."""
    levels = search_tuning.preset_levels(VDD)
    count = lambda band, psel: window_count(fake.frequency(band, levels[psel]))
    return search.band_search(count, round(target / 100e6))


def test_window_count_known_answers():
    # 700 MHz gives 700e6 / 32 * 512 / 100e6 = 112 edges
    assert window_count(700e6) == 112
    assert window_count(700e6 - 1) == 111
    assert window_count(800e6) == 128
    for bad in (0.0, -600e6, math.nan, "600e6", True):
        with pytest.raises(TuningError):
            window_count(bad)


def test_searches_match_the_curves_and_measure_only_what_they_ask():
    print("checking the three searches on known curves ...")
    fake = FakeSimulator()
    tuning = tune_search(fake, VDD)
    for target in search_tuning.TARGETS:
        expected = reference_band(fake, target)
        result = tuning.results[target]
        print(f"{target / 1e6:.0f} MHz: band {result.band}, error bands {tuning.error_bands[target]}")
        assert result.band == expected.band
        assert result.counts == expected.counts
        assert not result.cal_fail
        asked = {band for band, _, _ in result.counts}
        assert asked <= set(tuning.bands())
    assert len(tuning.bands()) < 16
    assert sorted(fake.asked()) == tuning.bands()
    levels = search_tuning.preset_levels(VDD)
    assert all(call[1] == [levels[0], levels[1], levels[2]] for call in fake.calls)
    assert tuning.points[9, search.HIGH] == pytest.approx(fake.frequency(9, 1.2))


def test_a_point_asked_twice_is_simulated_once():
    fake = FakeSimulator()
    tuning = tune_search(fake, VDD)
    asked = fake.asked()
    assert len(asked) == len(set(asked))
    # Band 8 is the first trial of every search, so it is counted many times and run once
    counted = sum(1 for result in tuning.results.values() for band, _, _ in result.counts if band == 8)
    assert counted >= 3
    assert asked.count(8) == 1


def test_one_count_error_flips_the_nearer_band():
    # Bands 9 and 10 count 109 and 115 at mid-rail, a tie about 112 that keeps band 9, and
    # either count one less makes band 10 the nearer
    fake = FakeSimulator()
    middle = search_tuning.preset_levels(VDD)[search.MID]
    fake.shift = {band: (count + 0.5) * 3.2e9 / 512 / fake.frequency(band, middle)
                  for band, count in ((9, 109), (10, 115))}
    tuning = tune_search(fake, VDD, targets=(700e6,))
    result = tuning.results[700e6]
    print(f"counts {result.counts}, error bands {tuning.error_bands[700e6]}")
    assert result.band == 9
    assert [entry[:3] for entry in result.counts[:6]] == [(8, 1, 108), (12, 1, 128), (10, 1, 115), (9, 1, 109),
                                                          (9, 1, 109), (10, 1, 115)]
    assert tuning.error_bands[700e6] == [9, 10]
    moved = sorted(key for key, value in tuning.error_results[700e6].items() if value.band == 10)
    assert moved == [(4, -1), (5, -1)]
    assert (10, search.LOW) in tuning.points and (10, search.HIGH) in tuning.points


def test_error_bands_hold_only_the_band_when_counts_are_far_from_the_goal():
    # Bands 4 % apart and the goal between two bands' mid-rail counts leave room for no error
    fake = FakeSimulator()
    tuning = tune_search(fake, VDD, targets=(700e6,))
    chosen = tuning.results[700e6].band
    assert chosen in tuning.error_bands[700e6]
    assert all(abs(band - chosen) <= 1 for band in tuning.error_bands[700e6])


def test_a_missing_point_fails():
    fake = FakeSimulator(drop=(8, round(VDD / 2, 4)))
    with pytest.raises(TuningError, match="band 8 has no point"):
        tune_search(fake, VDD)


def test_a_missing_band_fails():
    def simulate(bands, levels, wave):
        return {band: (np.array(levels), np.array([700e6] * 3)) for band in bands[1:]}
    with pytest.raises(TuningError, match="was asked for and not measured"):
        tune_search(simulate, VDD)


@pytest.mark.parametrize("value", [math.nan, -1.0, 0.0])
def test_a_garbled_frequency_fails(value):
    def simulate(bands, levels, wave):
        return {band: (np.array(levels), np.array([value, 700e6, 710e6])) for band in bands}
    with pytest.raises(TuningError):
        tune_search(simulate, VDD)


def test_a_target_off_the_reference_fails():
    with pytest.raises(TuningError):
        tune_search(FakeSimulator(), VDD, targets=(650e6,))


def test_searches_without_errors_tune_only_the_bands_they_visit():
    print("checking the floor-count searches without one-count errors ...")
    full, plain = FakeSimulator(), FakeSimulator()
    with_errors = tune_search(full, VDD)
    without = tune_search(plain, VDD, errors=False)
    visited = {band for result in without.results.values() for band, _, _ in result.counts}
    print(f"bands with errors {with_errors.bands()}, without {without.bands()}")
    assert without.bands() == sorted(visited)
    assert set(without.bands()) <= set(with_errors.bands())
    assert without.error_bands == {} and without.error_results == {}
    for target in search_tuning.TARGETS:
        assert without.results[target].band == with_errors.results[target].band
        assert without.results[target].band == reference_band(plain, target).band


def test_searches_without_errors_still_fail_on_a_missing_point():
    levels = search_tuning.preset_levels(VDD)
    with pytest.raises(TuningError):
        tune_search(FakeSimulator(drop=(8, levels[search.MID])), VDD, errors=False)
