"""Phase spacing and duty cycle"""

from dataclasses import dataclass

import numpy as np

from sukvane.measure import MeasureError, _series, crossings

PHASES = 8
TARGET_PERIOD = 1.25e-9
MIN_CYCLES = 3


@dataclass(frozen=True)
class PhaseFigures:
    spacings_ps: tuple
    spacing_error_ps: float
    spacing_rms_ps: float
    duty_pct: tuple
    duty_min_pct: float
    duty_max_pct: float
    frequency_hz: float


@dataclass(frozen=True)
class ConverterFigures:
    edge_rise_ps: float
    edge_fall_ps: float
    duty_error_pct: float


def _train(edges, name):
    """Edge times as a strictly increasing float vector, or raise."""
    (vector,) = _series(edges, names=(name,))
    if np.any(np.diff(vector) <= 0):
        raise MeasureError(f"{name} are not strictly increasing")
    return vector


def _trains(edges, kind):
    """One checked edge train for each phase, or raise."""
    try:
        count = len(edges)
    except TypeError as error:
        raise MeasureError(f"{kind} edges are not a sequence of phases") from error
    if count != PHASES:
        raise MeasureError(f"{count} phases of {kind} edges given, {PHASES} needed")
    return [_train(train, f"ph{phase} {kind} edges") for phase, train in enumerate(edges)]


def _ns(time):
    return f"{time * 1e9:.4f} ns"


def _duty(rises, falls, name):
    """Mean high fraction over the periods between successive rises."""
    periods = max(rises.size - 1, 0)
    if periods < MIN_CYCLES:
        raise MeasureError(f"{name} has {periods} whole periods, {MIN_CYCLES} needed")
    starts, ends = rises[:-1], rises[1:]

    # Exactly one fall inside each period
    first = np.searchsorted(falls, starts, side="right")
    count = np.searchsorted(falls, ends, side="left") - first
    wrong = np.flatnonzero(count != 1)
    if wrong.size:
        period = wrong[0]
        raise MeasureError(f"{name} falls {count[period]} times in its period from {_ns(starts[period])}")

    return float(np.mean((falls[first] - starts) / (ends - starts)))


def phase_figures(rises, falls):
    """Spacing, duty and frequency of eight phases from their edge times in the window."""
    rises, falls = _trains(rises, "rising"), _trains(falls, "falling")

    # Cycles from one ph0 rise to the next
    starts, ends = rises[0][:-1], rises[0][1:]
    if starts.size < MIN_CYCLES:
        raise MeasureError(f"{starts.size} whole cycles of ph0, {MIN_CYCLES} needed")
    times = np.empty((starts.size, PHASES + 1))
    times[:, 0], times[:, PHASES] = starts, ends

    # The rise of every other phase nearest its place in each cycle
    # A window one period wide around that place holds exactly one rise of a working phase, so
    # a converter late by more than a spacing still gives a figure, and a lost edge does not.
    for phase in range(1, PHASES):
        edges = rises[phase]
        centres = starts + phase * (ends - starts) / PHASES
        first = np.searchsorted(edges, centres - (ends - starts) / 2, side="left")
        count = np.searchsorted(edges, centres + (ends - starts) / 2, side="left") - first
        wrong = np.flatnonzero(count != 1)
        if wrong.size:
            cycle = wrong[0]
            raise MeasureError(f"ph{phase} rises {count[cycle]} times within half a period of its place "
                               f"in cycle {cycle} (from {_ns(starts[cycle])}), exactly once expected")
        times[:, phase] = edges[first]
    steps = np.diff(times, axis=1)

    # Scale to the target period, which a locked loop would restore after mismatch moves it
    mean_period = float(np.mean(ends - starts))
    spacings = np.mean(steps, axis=0) * TARGET_PERIOD / mean_period
    deviations = spacings - TARGET_PERIOD / PHASES
    error = np.max(np.abs(deviations))

    duties = [100 * _duty(rises[phase], falls[phase], f"ph{phase}") for phase in range(PHASES)]
    return PhaseFigures(
        spacings_ps=tuple(float(spacing * 1e12) for spacing in spacings),
        spacing_error_ps=float(error * 1e12),
        spacing_rms_ps=float(np.sqrt(np.mean(deviations ** 2)) * 1e12),
        duty_pct=tuple(duties),
        duty_min_pct=min(duties),
        duty_max_pct=max(duties),
        frequency_hz=1 / mean_period,
    )


def _delay(inputs, outputs, edge):
    """Mean delay from each input edge to the first output edge before the next input edge."""
    if inputs.size - 1 < MIN_CYCLES:
        raise MeasureError(f"{inputs.size} {edge} input edges, {MIN_CYCLES + 1} needed")
    starts, ends = inputs[:-1], inputs[1:]

    # Pair each input edge with the next output edge
    following = np.append(outputs, np.inf)[np.searchsorted(outputs, starts, side="right")]
    lost = np.flatnonzero(following >= ends)
    if lost.size:
        raise MeasureError(f"no {edge} output edge follows the input edge at {_ns(starts[lost[0]])}")

    return float(np.mean(following - starts))


def converter_figures(time, inp, inn, out, vdd, start):
    """Edge delays and output duty error of one phase converter after start."""
    try:
        difference = np.asarray(inp, dtype=float) - np.asarray(inn, dtype=float)
        level, start = float(vdd) / 2, float(start)
    except (TypeError, ValueError) as error:
        raise MeasureError("inp and inn must be numeric vectors of one length, vdd and start numbers") from error
    if not np.isfinite(start):
        raise MeasureError("start is not finite")

    # Edges after start
    def after(edges):
        return edges[edges > start]

    input_rises = after(crossings(time, difference, 0.0, "rise"))
    input_falls = after(crossings(time, difference, 0.0, "fall"))
    output_rises = after(crossings(time, out, level, "rise"))
    output_falls = after(crossings(time, out, level, "fall"))

    return ConverterFigures(
        edge_rise_ps=_delay(input_rises, output_rises, "rising") * 1e12,
        edge_fall_ps=_delay(input_falls, output_falls, "falling") * 1e12,
        duty_error_pct=100 * _duty(output_rises, output_falls, "out") - 50,
    )
