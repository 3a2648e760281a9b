"""Band search outcomes that the logic may reach"""

import functools
import itertools

from model.loop import SampledLoop
from model.search import GAIN_CONSTANT, MID, band_search, loop_counter, nearest_code, target

PSELS = (0, 1, 2)
MAX_WINDOWS = 10


def window_counts(params):
    """The model's count of every band at every preset level."""
    loop = SampledLoop(params)
    count = loop_counter(loop)
    return {(band, psel): count(band, psel) for band in sorted(params.bands) for psel in PSELS}


def searches(counts, divide, slack=1):
    """The model's search for every way that each window may count up to slack edges more or
    fewer than the model does.

    The logic's windows open at another fb4 phase than the model's, so a window can hold one
    edge more or fewer. The search counts at most ten windows. A set may carry only the bands
    that the model bench tuned, so a search that asks for another band is left out, and the
    model raises if the logic ever selects such a band.
    """
    return _searches(tuple(sorted(counts.items())), divide, slack)


@functools.lru_cache(maxsize=16)
def _searches(counts, divide, slack):
    counts = dict(counts)
    found = []
    for shifts in itertools.product(range(-slack, slack + 1), repeat=MAX_WINDOWS):
        calls = iter(shifts)

        def count(band, psel):
            return max(0, counts[(band, psel)] + next(calls))

        try:
            found.append(band_search(count, divide))
        except KeyError:
            continue
    return found


def outcomes(counts, divide, slack=1):
    """Every (band, cal_fail, code, gain) that the search may reach."""
    return {(result.band, result.cal_fail, result.code, result.gain)
            for result in searches(counts, divide, slack)}


def plans(counts, divide, slack=1):
    """Every (band, cal_fail, search windows, gain windows) that the search may reach, where
    the gain windows are those at 1/3 and 2/3 of VDD."""
    found = set()
    for result in searches(counts, divide, slack):
        gain_windows = sum(1 for _, psel, _ in result.counts if psel != MID)
        found.add((result.band, result.cal_fail, len(result.counts) - gain_windows, gain_windows))
    return found


def code_for(gain, divide):
    """Pump code that the search gives for a gain count, or None where it fails."""
    if gain <= 0:
        return None
    return nearest_code(GAIN_CONSTANT * target(divide) / gain)
