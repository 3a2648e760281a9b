"""Tuning for band search"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import search
from sukvane import vco_curve

REFERENCE_HZ = 100e6
TARGETS = (600e6, 700e6, 800e6)
LEVELS = (search.LOW, search.MID, search.HIGH)
FRACTIONS = {search.LOW: 1 / 3, search.MID: 1 / 2, search.HIGH: 2 / 3}
ERRORS = (-1, 1)


class TuningError(RuntimeError):
    pass


class Unmeasured(Exception):
    """A search asked for a band whose preset levels are not measured yet."""

    def __init__(self, band):
        super().__init__(band)
        self.band = band


@dataclass
class Tuning:
    """Searches of the targets and every point they measured.

    results maps each target to the search on the floor counts. error_bands maps each
    target to the bands that a one-count error in any one count makes the search choose,
    with the chosen band itself, and error_results to those searches, keyed by the index
    of the moved count and its sign. points maps (band, preset level) to a frequency in Hz.
    """

    vdd: float
    results: dict = field(default_factory=dict)
    error_results: dict = field(default_factory=dict)
    error_bands: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    waves: int = 0

    def levels(self):
        return preset_levels(self.vdd)

    def bands(self):
        return sorted({band for band, _ in self.points})

    def curves(self):
        """{band: (vctrl, frequency)} at the three preset levels of every measured band."""
        levels = self.levels()
        return {band: (np.array([levels[psel] for psel in LEVELS]),
                       np.array([self.points[band, psel] for psel in LEVELS]))
                for band in self.bands()}


def preset_levels(vdd):
    """vctrl of each preset level, rounded as the model bench's decks set it."""
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 0 < vdd < 5:
        raise TuningError(f"the supply {vdd!r} is not a voltage")
    return {psel: round(vdd * fraction, 4) for psel, fraction in FRACTIONS.items()}


def window_count(frequency):
    """Edges of fvco/32 that the logic counts in one window, floored."""
    if isinstance(frequency, bool) or not isinstance(frequency, (int, float, np.floating)):
        raise TuningError(f"{frequency!r} is not a frequency")
    if not math.isfinite(frequency) or frequency <= 0:
        raise TuningError(f"{frequency!r} is not a positive frequency")
    rate = float(frequency) / (4 * search.SEARCH_DIVIDE)
    return int(math.floor(rate * search.WINDOW_CYCLES / REFERENCE_HZ))


def divide_for(target):
    divide = round(target / REFERENCE_HZ)
    if divide not in (6, 7, 8) or abs(divide * REFERENCE_HZ - target) > 1.0:
        raise TuningError(f"{target / 1e6:g} MHz is not 6, 7 or 8 times the reference")
    return divide


def floor_counter(points):
    """count(band, psel) from measured points, raising Unmeasured for a band not yet measured."""
    def count(band, psel):
        if psel not in LEVELS:
            raise TuningError(f"search asked for preset level {psel}")
        if (band, psel) not in points:
            raise Unmeasured(band)
        return window_count(points[band, psel])
    return count


def moved_counter(count, index, error):
    """count with the index-th count of a search moved by error."""
    calls = []

    def moved(band, psel):
        value = count(band, psel)
        calls.append(value)
        return value + error if len(calls) == index + 1 else value
    return moved


def spice_simulator(folder, includes, vdd, temp, jobs, name):
    """simulate(bands, levels, wave) that runs measure_curves, one transient a band."""
    folder = Path(folder)

    def simulate(bands, levels, wave):
        return vco_curve.measure_curves(folder, includes, vdd, bands, levels, name=f"{name}_wave{wave}",
                                        temp=temp, jobs=jobs)
    return simulate


def store(tuning, bands, curves):
    """Check a simulator's curves and add their preset points, failing on any point it left out."""
    levels = tuning.levels()
    if not isinstance(curves, dict):
        raise TuningError("the simulator gave no curves")
    for band in bands:
        if band not in curves:
            raise TuningError(f"band {band} was asked for and not measured")
        try:
            vctrl, frequency = (np.asarray(values, dtype=float) for values in curves[band])
        except (TypeError, ValueError) as error:
            raise TuningError(f"band {band} gave no (vctrl, frequency) pair") from error
        if vctrl.shape != frequency.shape or vctrl.ndim != 1:
            raise TuningError(f"band {band} gave unequal vctrl and frequency")
        for psel in LEVELS:
            found = np.flatnonzero(np.abs(vctrl - levels[psel]) < 1e-6)
            if found.size != 1:
                raise TuningError(f"band {band} has no point at {levels[psel]:.4f} V")
            value = float(frequency[found[0]])
            if not math.isfinite(value) or value <= 0:
                raise TuningError(f"band {band} at {levels[psel]:.4f} V gave {value!r} Hz")
            tuning.points[band, psel] = value


def measure_bands(tuning, simulate, bands):
    """Simulate the bands not yet measured, all at once, at every preset level."""
    strays = [band for band in bands if isinstance(band, bool) or band not in search.BANDS]
    if strays:
        raise TuningError(f"band {strays[0]!r} is not a band")
    missing = sorted({int(band) for band in bands if (band, search.MID) not in tuning.points})
    if not missing:
        return
    levels = tuning.levels()
    tuning.waves += 1
    print(f"tuning bands {', '.join(str(band) for band in missing)} at the preset levels ...", flush=True)
    store(tuning, missing, simulate(missing, [levels[psel] for psel in LEVELS], tuning.waves))


def settle(tuning, simulate, searches):
    """Run every search in searches to its end, measuring in waves the bands they ask for.

    searches maps a key to count -> SearchResult. Every search is replayed on the stored points
    in each wave, which costs nothing beside a transient."""
    done = {}
    while True:
        wanted = set()
        for key, run in searches.items():
            if key in done:
                continue
            try:
                done[key] = run(floor_counter(tuning.points))
            except Unmeasured as need:
                wanted.add(need.band)
        if not wanted:
            return done
        measure_bands(tuning, simulate, wanted)


def tune_search(simulate, vdd, targets=TARGETS, errors=True):
    """Search each target on simulated points, and with errors every search a one-count error makes.

    simulate(bands, levels, wave) returns {band: (vctrl, frequency)} holding at least the
    given levels, and is called only for bands not yet measured. Without errors, error_bands
    and error_results stay empty."""
    tuning = Tuning(vdd=float(vdd))
    divides = {target: divide_for(target) for target in targets}

    # Searches on the floor counts
    def plain(divide):
        return lambda count: search.band_search(count, divide)
    tuning.results = settle(tuning, simulate, {target: plain(divides[target]) for target in targets})
    if not errors:
        for target, result in tuning.results.items():
            print(f"{target / 1e6:.0f} MHz: search takes band {result.band}", flush=True)
        return tuning

    # Searches with one count moved by one either way
    def moved(divide, index, error):
        return lambda count: search.band_search(moved_counter(count, index, error), divide)
    variants = {(target, index, error): moved(divides[target], index, error)
                for target, result in tuning.results.items()
                for index in range(len(result.counts)) for error in ERRORS}
    found = settle(tuning, simulate, variants)
    for target, result in tuning.results.items():
        tuning.error_results[target] = {key[1:]: value for key, value in found.items() if key[0] == target}
        bands = {result.band} | {value.band for value in tuning.error_results[target].values()}
        tuning.error_bands[target] = sorted(bands)
        print(f"{target / 1e6:.0f} MHz: search takes band {result.band}, a one-count error can take "
              f"{', '.join(str(band) for band in tuning.error_bands[target])}", flush=True)
    return tuning


def run(folder, includes, vdd, temp=None, targets=TARGETS, jobs=1, name="search"):
    """tune_search on ngspice runs of the oscillator at vdd and temp, decks and curves in folder."""
    return tune_search(spice_simulator(folder, includes, vdd, temp, jobs, name), vdd, targets)
