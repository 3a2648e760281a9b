"""Divider count check"""

import numpy as np

from sukvane.measure import MeasureError, _scalar, _time_value

# Output periods dropped while a divider without reset starts up
START_PERIODS = 2


def full_swing_rises(time, value, low, high):
    """Times where value rises through high after it was last below low.

    A rise that never reaches high, or a dip that never reaches low, is no
    edge, so a divider output that only wiggles gives none."""
    time, value = _time_value(time, value)
    low, high = _scalar(low, "low"), _scalar(high, "high")
    if not low < high:
        raise MeasureError("low must lie below high")
    rises = []
    armed = bool(value[0] < low)
    for index in range(1, value.size):
        if value[index] < low:
            armed = True
        elif armed and value[index] >= high:
            before, after = value[index - 1], value[index]
            rises.append(time[index - 1] + (high - before) * (time[index] - time[index - 1]) / (after - before))
            armed = False
    return np.array(rises)


def counts_between(outer, inner):
    """Number of inner edges after each outer edge and up to the next one."""
    outer = np.asarray(outer, dtype=float)
    inner = np.asarray(inner, dtype=float)
    if outer.size < 2:
        raise MeasureError(f"{outer.size} output edges, two needed")
    return np.diff(np.searchsorted(inner, outer, side="right"))


def counts_right(time, clock, divided, quarter, ratio, vdd, periods=8):
    """Whether the divider gives exactly ratio clocks in every output period, and div4 four of those.

    The first START_PERIODS output periods are dropped. At least periods
    output periods of the divider and one of div4 must follow, and a clock
    that no longer swings counts as a miss."""
    if isinstance(ratio, bool) or not isinstance(ratio, (int, np.integer)) or ratio < 2:
        raise MeasureError(f"ratio must be an integer of 2 or more, not {ratio!r}")
    vdd = _scalar(vdd, "vdd")
    low, high = 0.2 * vdd, 0.8 * vdd
    clock_rises = full_swing_rises(time, clock, low, high)
    if clock_rises.size < (START_PERIODS + periods) * ratio:
        return False

    # Every divider period after start-up
    divided_rises = full_swing_rises(time, divided, low, high)[START_PERIODS:]
    if divided_rises.size < periods + 1:
        return False
    if np.any(counts_between(divided_rises, clock_rises) != ratio):
        return False

    # Every div4 period that starts after start-up
    quarter_rises = full_swing_rises(time, quarter, low, high)
    quarter_rises = quarter_rises[quarter_rises > divided_rises[0]]
    if quarter_rises.size < 2:
        return False
    return bool(np.all(counts_between(quarter_rises, divided_rises) == 4))


def clock_mhz(time, clock, vdd):
    """Mean clock frequency over the run, in MHz."""
    vdd = _scalar(vdd, "vdd")
    rises = full_swing_rises(time, clock, 0.2 * vdd, 0.8 * vdd)
    if rises.size < 3:
        raise MeasureError(f"{rises.size} clock edges, three needed")
    return (rises.size - 1) / (rises[-1] - rises[0]) / 1e6


def highest_working(results):
    """Highest frequency below which every swept frequency counted right.

    results maps frequency to whether the divider counted right there. The
    lowest frequency must work, or there is no such frequency."""
    if not results:
        raise MeasureError("no frequencies")
    best = None
    for frequency in sorted(results):
        if not results[frequency]:
            break
        best = frequency
    if best is None:
        raise MeasureError(f"the divider miscounts at the lowest swept clock, {min(results):.0f} MHz")
    return best
