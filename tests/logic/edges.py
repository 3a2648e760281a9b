"""Feedback edges and control decoding for the logic testbench"""

import math

DIVIDES = {0: 6, 1: 7, 2: 8, 3: 8}


class EdgeError(ValueError):
    pass


def fb4_edges(start_phase, end_phase):
    """(fraction of the cycle, new level) of every fb4 edge between two phases.

    fb4 is high over the first half of each of its cycles, so it rises at whole
    phases and falls at half phases. The phase is taken as linear in time
    across the cycle. An edge exactly at the start belongs to the cycle before.
    """
    if not (math.isfinite(start_phase) and math.isfinite(end_phase)):
        raise EdgeError("fb4 phase is not finite")
    if end_phase < start_phase:
        raise EdgeError(f"fb4 phase fell from {start_phase} to {end_phase}")
    if end_phase == start_phase:
        return []
    span = end_phase - start_phase
    first = math.floor(2 * start_phase) + 1
    last = math.floor(2 * end_phase)
    return [((half / 2 - start_phase) / span, 1 if half % 2 == 0 else 0)
            for half in range(first, last + 1)]


def edge_times_ps(edges, period_ps, guard_ps=2):
    """Whole-picosecond times of edges inside one cycle, strictly increasing and at
    least guard_ps from either clock edge."""
    times = []
    for fraction, level in edges:
        if not 0 < fraction <= 1:
            raise EdgeError(f"edge at {fraction} of a cycle")
        time = min(max(round(fraction * period_ps), guard_ps), period_ps - guard_ps)
        if times and time <= times[-1][0]:
            time = times[-1][0] + 1
        if time > period_ps - guard_ps:
            raise EdgeError("more fb4 edges in one cycle than the time grid holds")
        times.append((time, level))
    return times


def divide_of(div_sel):
    """Divide ratio that a div_sel code selects."""
    if div_sel not in DIVIDES:
        raise EdgeError(f"div_sel {div_sel!r} is not 0 to 3")
    return DIVIDES[div_sel]


def div_sel_of(divide):
    """div_sel code for a divide ratio of 6, 7 or 8."""
    codes = {6: 0, 7: 1, 8: 2}
    if divide not in codes:
        raise EdgeError(f"divide {divide!r} is not 6, 7 or 8")
    return codes[divide]
