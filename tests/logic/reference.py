"""Band search outcomes that the logic may reach"""

import itertools

from model.loop import SampledLoop
from model.search import GAIN_CONSTANT, band_search, loop_counter, nearest_code, target

PSELS = (0, 1, 2)


def window_counts(params):
    """The model's count of every band at every preset level."""
    loop = SampledLoop(params)
    count = loop_counter(loop)
    return {(band, psel): count(band, psel) for band in sorted(params.bands) for psel in PSELS}


def outcomes(counts, divide, slack=1):
    """Every (band, cal_fail, code, gain) of the search when each window may count up to slack
    edges more or fewer than the model does.

    The logic's windows open at another fb4 phase than the model's, so a window can hold one
    edge more or fewer. The search counts at most seven windows.
    """
    found = set()
    for shifts in itertools.product(range(-slack, slack + 1), repeat=7):
        calls = iter(shifts)

        def count(band, psel):
            return max(0, counts[(band, psel)] + next(calls))

        result = band_search(count, divide)
        found.add((result.band, result.cal_fail, result.code, result.gain))
    return found


def code_for(gain, divide):
    """Pump code that the search gives for a gain count, or None where it fails."""
    if gain <= 0:
        return None
    return nearest_code(GAIN_CONSTANT * target(divide) / gain)
