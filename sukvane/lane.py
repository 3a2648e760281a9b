"""Lane figures at the sampler pins"""

import re
from dataclasses import dataclass

import numpy as np

from sukvane import phases
from sukvane.measure import MeasureError, _scalar, _series, _time_value, crossings

LOW_SHARE = 0.2
HIGH_SHARE = 0.8

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (.*)$", re.MULTILINE)


@dataclass(frozen=True)
class LaneFigures:
    rise_ps: tuple
    fall_ps: tuple
    rise_max_ps: float
    fall_max_ps: float
    delay_rise_ps: tuple
    delay_fall_ps: tuple
    delay_spread_rise_ps: float
    delay_spread_fall_ps: float
    duty_min_pct: float
    duty_max_pct: float
    spacing_error_ps: float
    frequency_hz: float
    supply_current_a: float


def _ns(time):
    return f"{time * 1e9:.4f} ns"


def transition_times(time, value, vdd, start, name="pin"):
    """Mean 20 to 80% rise and fall times of a clock over its edges after start."""
    time, value = _time_value(time, value)
    vdd, start = _scalar(vdd, "vdd"), _scalar(start, "start")
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    low, middle, high = LOW_SHARE * vdd, vdd / 2, HIGH_SHARE * vdd
    mid_rises = crossings(time, value, middle, "rise")
    mid_falls = crossings(time, value, middle, "fall")
    edges = np.sort(np.concatenate([mid_rises, mid_falls]))

    # Time each edge between the crossings nearest its middle, which must lie between its neighbours
    def edge_times(centres, first, last, kind):
        centres = centres[centres > start]
        if centres.size < phases.MIN_CYCLES:
            raise MeasureError(f"{name} has {centres.size} {kind} edges after {_ns(start)}, "
                               f"{phases.MIN_CYCLES} needed")
        before = np.append(-np.inf, first)[np.searchsorted(first, centres, side="right")]
        after = np.append(last, np.inf)[np.searchsorted(last, centres, side="left")]
        index = np.searchsorted(edges, centres)
        previous = np.append(-np.inf, edges)[index]
        following = np.append(edges, np.inf)[index + 1]
        wrong = np.flatnonzero((before <= previous) | (after >= following))

        # Leave out an edge that the run's end cuts short
        if wrong.size and wrong[-1] == centres.size - 1 and np.isinf(after[-1]) and np.isinf(following[-1]):
            wrong, centres, before, after = wrong[:-1], centres[:-1], before[:-1], after[:-1]
        if wrong.size:
            raise MeasureError(f"{name} does not pass from {LOW_SHARE:.0%} to {HIGH_SHARE:.0%} "
                               f"in its {kind} edge at {_ns(centres[wrong[0]])}")
        return float(np.mean(after - before))

    rise = edge_times(mid_rises, crossings(time, value, low, "rise"), crossings(time, value, high, "rise"),
                      "rising")
    fall = edge_times(mid_falls, crossings(time, value, high, "fall"), crossings(time, value, low, "fall"),
                      "falling")
    return rise, fall


def supply_current(time, current, start, stop):
    """Mean of current over [start, stop], integrated over the solver's own time points."""
    time, current = _time_value(time, current)
    start, stop = _scalar(start, "start"), _scalar(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {_ns(start)} to {_ns(stop)} is not inside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points) / (stop - start))


def lane_figures(time, pins, ring_differences, current, vdd, start):
    """Figures of eight lanes from their pin voltages, the ring crossings and the buffers' supply current.

    current flows out of the buffers' supply, so it is positive when they draw."""
    if len(pins) != phases.PHASES or len(ring_differences) != phases.PHASES:
        raise MeasureError(f"{len(pins)} pins and {len(ring_differences)} ring crossings given, "
                           f"{phases.PHASES} of each needed")
    time, current = _time_value(time, current)
    vdd, start = _scalar(vdd, "vdd"), _scalar(start, "start")
    level = vdd / 2

    # Pin and ring edges of every phase
    pin_rises, falls, ring_rises, ring_falls = [], [], [], []
    for phase, (pin, difference) in enumerate(zip(pins, ring_differences)):
        pin, difference = _series(pin, difference, names=(f"pin{phase}", f"ring behind pin{phase}"))
        rise = crossings(time, pin, level, "rise")
        fall = crossings(time, pin, level, "fall")
        pin_rises.append(rise[rise > start])
        falls.append(fall[fall > start])
        ring_rise = crossings(time, difference, 0.0, "rise")
        ring_fall = crossings(time, difference, 0.0, "fall")
        ring_rises.append(ring_rise[ring_rise > start])
        ring_falls.append(ring_fall[ring_fall > start])

    # Spacing and duty, with ph0's cycles from a period later so that every other phase's window
    # in the first cycle lies after start too
    rises = [pin_rises[0][pin_rises[0] > start + phases.TARGET_PERIOD], *pin_rises[1:]]
    spacing = phases.phase_figures(rises, falls)

    # Transition times and delays from the ring's crossing to the pin
    rise_times, fall_times, rise_delays, fall_delays = [], [], [], []
    for phase, pin in enumerate(pins):
        rise, fall = transition_times(time, pin, vdd, start, f"pin{phase}")
        rise_times.append(rise * 1e12)
        fall_times.append(fall * 1e12)
        rise_delays.append(phases._delay(ring_rises[phase], pin_rises[phase], "rising") * 1e12)
        fall_delays.append(phases._delay(ring_falls[phase], falls[phase], "falling") * 1e12)

    # Supply current over the whole ph0 cycles
    return LaneFigures(
        rise_ps=tuple(rise_times),
        fall_ps=tuple(fall_times),
        rise_max_ps=max(rise_times),
        fall_max_ps=max(fall_times),
        delay_rise_ps=tuple(rise_delays),
        delay_fall_ps=tuple(fall_delays),
        delay_spread_rise_ps=max(rise_delays) - min(rise_delays),
        delay_spread_fall_ps=max(fall_delays) - min(fall_delays),
        duty_min_pct=spacing.duty_min_pct,
        duty_max_pct=spacing.duty_max_pct,
        spacing_error_ps=spacing.spacing_error_ps,
        frequency_hz=spacing.frequency_hz,
        supply_current_a=supply_current(time, current, rises[0][0], rises[0][-1]),
    )


def analysis_seconds(log):
    """The processor time that ngspice's 'rusage time' printed once in log, in seconds."""
    found = ANALYSIS_TIME.findall(log)
    if len(found) != 1:
        raise MeasureError(f"the log holds {len(found)} analysis times, one expected")
    try:
        seconds = float(found[0])
    except ValueError as error:
        raise MeasureError(f"the analysis time '{found[0]}' is not a number") from error
    if not 0 <= seconds < np.inf:
        raise MeasureError(f"the analysis time {found[0]} is out of range")
    return seconds
