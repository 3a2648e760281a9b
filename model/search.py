"""Band search and pump code"""

import math
from dataclasses import dataclass, field

# Windows open five preset time constants at ss after a band or psel change, as in pll_ctrl.sv
GAP_CYCLES = 352
WINDOW_CYCLES = 512
SEARCH_DIVIDE = 8
BANDS = range(16)
BAND_BITS = (3, 2, 1, 0)
SCALES = (0.75, 1.0, 1.25, 1.5)
# Code 01 is sized for Kvco/f of 0.33 /V, over VDD/3 at 1.8 V
GAIN_CONSTANT = 0.198
SCALE_MARGIN = 1.15
MID, LOW, HIGH = 1, 0, 2


class SearchError(ValueError):
    pass


@dataclass
class SearchResult:
    band: int
    code: object
    counts: list = field(default_factory=list)
    gain: int = 0
    cal_fail: bool = False
    scale: float = math.nan


def target(divide):
    if divide not in (6, 7, 8):
        raise SearchError(f"divide {divide} is not 6, 7 or 8")
    return 16 * divide


def nearest_code(scale):
    """Code whose pump scale lies nearest scale in log, or None outside the code range."""
    if not SCALES[0] / SCALE_MARGIN <= scale <= SCALES[-1] * SCALE_MARGIN:
        return None
    return min(range(len(SCALES)), key=lambda code: abs(math.log(SCALES[code] / scale)))


def band_search(count, divide):
    """Search with count(band, psel) -> edges of fb4 in one window, as the logic does."""
    goal = target(divide)
    counts = []

    def measure(band, psel):
        value = count(band, psel)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise SearchError(f"count({band}, {psel}) gave {value!r}, not a count")
        counts.append((band, psel, value))
        return value

    # Successive approximation at mid-rail
    band = 0
    for bit in BAND_BITS:
        trial = band | (1 << bit)
        if measure(trial, MID) <= goal:
            band = trial

    # Nearer of the band and its neighbour across the target
    own = measure(band, MID)
    neighbour = band + 1 if own < goal else band - 1
    if neighbour in BANDS:
        other = measure(neighbour, MID)
        if abs(other - goal) < abs(own - goal):
            band = neighbour

    # Gain and range between VDD/3 and 2VDD/3
    low = measure(band, LOW)
    high = measure(band, HIGH)
    gain = high - low

    # Move to the neighbour on the target's side if it holds the target
    if not low <= goal <= high:
        neighbour = band + 1 if goal > high else band - 1
        if neighbour in BANDS:
            other_low = measure(neighbour, LOW)
            other_high = measure(neighbour, HIGH)
            if other_low <= goal <= other_high:
                band, low, high = neighbour, other_low, other_high
                gain = high - low
    if goal < low or goal > high or gain <= 0:
        return SearchResult(band, None, counts, gain, True)
    scale = GAIN_CONSTANT * goal / gain
    code = nearest_code(scale)
    return SearchResult(band, code, counts, gain, code is None, scale)


def cycle_count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SearchError(f"{name} {value!r} is not a whole number of cycles from {least}")
    return value


def loop_counter(loop, gap=GAP_CYCLES, window=WINDOW_CYCLES):
    """count(band, psel) on a SampledLoop with the pumps off and the divider at 8.

    Each count waits gap cycles for the preset and the ring to settle, then counts
    fb4 over window cycles."""
    gap = cycle_count(gap, "gap", 0)
    window = cycle_count(window, "window", 1)

    def count(band, psel):
        loop.set_controls(band, SEARCH_DIVIDE, loop.code, False, False, True, psel)
        for _ in range(gap):
            loop.step()
        start = math.floor(loop.fb4_phase)
        for _ in range(window):
            loop.step()
        return int(math.floor(loop.fb4_phase) - start)
    return count
