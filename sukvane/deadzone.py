"""Phase detector dead zone"""

from dataclasses import dataclass

import numpy as np

from sukvane.measure import MeasureError, _scalar, _series, crossings

# Offsets at least this far from zero make the outer branches
OUTER_PS = 100.0


@dataclass
class DeadZone:
    width_ps: float
    centre_ps: float
    slope: float


def _branch(offset, charge, side):
    """Fit charge = slope * (offset - crossing) to one branch and return (slope, crossing)."""
    if offset.size < 2 or np.ptp(offset) == 0:
        raise MeasureError(f"the {side} branch needs two distinct offsets beyond {OUTER_PS:g} ps")
    slope, intercept = np.polyfit(offset, charge, 1)
    if slope == 0:
        raise MeasureError(f"the {side} branch is flat")
    return slope, -intercept / slope


def dead_zone(offset_ps, charge, outer_ps=OUTER_PS):
    """Measure the dead zone of a detector from its net charge per cycle against phase offset.

    A straight line is fitted to each outer branch, the points at least outer_ps
    below and above zero offset. The dead zone is the distance between the
    offsets where the two lines cross zero charge, which is the width of
    offset that the detector loses near zero against its linear slope. A curve
    that stays at zero charge from a to b and rises with one slope outside gives
    exactly b - a, wherever that range sits. Gain lost only in part near zero
    counts in proportion, and a curve with no loss gives zero (never less).
    centre_ps is the midpoint of the two crossings, and slope is the mean
    slope of the branches in charge units per ps.
    """
    offset, charge = _series(offset_ps, charge, names=("offset", "charge"))
    outer = _scalar(outer_ps, "outer_ps")
    if outer <= 0:
        raise MeasureError("outer_ps must be positive")
    if np.any(np.diff(offset) <= 0):
        raise MeasureError("offsets are not strictly increasing")
    if offset[0] > -outer or offset[-1] < outer:
        raise MeasureError(f"offsets must reach beyond -{outer:g} and +{outer:g} ps")

    # Fit the two outer branches
    low_slope, low_crossing = _branch(offset[offset <= -outer], charge[offset <= -outer], "lower")
    high_slope, high_crossing = _branch(offset[offset >= outer], charge[offset >= outer], "upper")
    if np.sign(low_slope) != np.sign(high_slope):
        raise MeasureError("the two branches slope in opposite directions")

    # Check the branches enclose the zero crossing
    if not (offset[0] < low_crossing < offset[-1] and offset[0] < high_crossing < offset[-1]):
        raise MeasureError("a branch crosses zero charge outside the swept offsets")

    width = max(0.0, high_crossing - low_crossing)
    centre = 0.5 * (low_crossing + high_crossing)
    return DeadZone(width, centre, 0.5 * (low_slope + high_slope))


def _windows(centres, period):
    centres = _series(centres, names=("centres",))[0]
    period = _scalar(period, "period")
    if period <= 0:
        raise MeasureError("period must be positive")
    return centres, period


def cycle_charges(time, current, centres, period):
    """Charge of current in each window of one period centred on centres."""
    time, current = _series(time, current, names=("time", "current"))
    centres, period = _windows(centres, period)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    if centres[0] - period / 2 < time[0] or centres[-1] + period / 2 > time[-1]:
        raise MeasureError("a window reaches outside the waveform")

    # Integrate the waveform's own samples plus the window ends
    charges = []
    for centre in centres:
        start, stop = centre - period / 2, centre + period / 2
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charges)


def pulse_widths(time, value, level, centres, period):
    """Width of the first pulse above level that starts in each window, 0 where none does."""
    centres, period = _windows(centres, period)
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    widths = []
    for centre in centres:
        starts = rises[np.abs(rises - centre) < period / 2]
        if starts.size == 0:
            widths.append(0.0)
            continue
        ends = falls[falls > starts[0]]
        if ends.size == 0:
            raise MeasureError(f"the pulse at {starts[0]:.4g} s never ends")
        widths.append(ends[0] - starts[0])
    return np.array(widths)


def complement_skew(time, true, complement, level):
    """Largest gap between an edge of true and the nearest opposite edge of complement."""
    worst = 0.0
    for edge, opposite in (("rise", "fall"), ("fall", "rise")):
        mine = crossings(time, true, level, edge)
        theirs = crossings(time, complement, level, opposite)
        if mine.size == 0 or theirs.size == 0:
            raise MeasureError(f"no {edge} on true or no {opposite} on complement")
        for moment in mine:
            worst = max(worst, float(np.min(np.abs(theirs - moment))))
    return worst
