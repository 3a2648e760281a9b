"""Step response against edge trains"""

from dataclasses import dataclass

import numpy as np

from model.loop import SampledLoop

BEFORE_CYCLES = 3


class CompareError(ValueError):
    pass


@dataclass
class Response:
    step_index: int
    movement_s: np.ndarray


@dataclass
class Comparison:
    error_pct: float
    worst_cycle: int
    first: Response
    second: Response


def _edges(values, name):
    try:
        edges = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise CompareError(f"{name} is not numeric") from error
    if edges.ndim != 1 or edges.size < 2:
        raise CompareError(f"{name} needs two or more edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise CompareError(f"{name} is not a finite rising sequence")
    return edges


def step_index(ref_edges, step_s):
    """Index of the first reference edge moved by the step."""
    ref_edges = _edges(ref_edges, "reference edges")
    periods = np.diff(ref_edges)
    jumps = np.flatnonzero(np.abs(periods - np.median(periods)) > abs(step_s) / 2)
    if jumps.size != 1:
        raise CompareError(f"found {jumps.size} reference steps, not one")
    return int(jumps[0]) + 1


def feedback_offsets(ref_edges, fb_edges):
    """fb minus ref for each reference edge, with the nearest feedback edge."""
    ref_edges, fb_edges = _edges(ref_edges, "reference edges"), _edges(fb_edges, "feedback edges")
    half = np.median(np.diff(ref_edges)) / 2
    k = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    before, after = fb_edges[k - 1], fb_edges[k]
    nearest = np.where(ref_edges - before <= after - ref_edges, before, after)
    offsets = nearest - ref_edges
    if np.any(np.abs(offsets) > half):
        raise CompareError("a reference edge has no feedback edge within half a period")
    return offsets


def response(ref_edges, fb_edges, step_s, cycles):
    """Movement of the feedback edge from its settled place before the step, for cycles edges."""
    index = step_index(ref_edges, step_s)
    if index < BEFORE_CYCLES:
        raise CompareError(f"the step comes before {BEFORE_CYCLES} settled cycles")
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < index + cycles:
        raise CompareError(f"{ref_edges.size - index} cycles after the step, fewer than {cycles}")
    offsets = feedback_offsets(ref_edges[:index + cycles], fb_edges)
    settled = np.mean(offsets[index - BEFORE_CYCLES:index])
    movement = offsets[index:index + cycles] - settled + step_s
    return Response(index, movement)


def compare(first, second, step_s, cycles):
    """Largest difference of feedback movement between two (ref, fb) edge trains, in % of the step."""
    if not step_s:
        raise CompareError("the step must not be zero")
    a = response(*first, step_s, cycles)
    b = response(*second, step_s, cycles)
    difference = np.abs(a.movement_s - b.movement_s)
    worst = int(np.argmax(difference))
    return Comparison(float(difference[worst] / abs(step_s) * 100), worst, a, b)


def model_edges(params, band, code, divide, vctrl_v, step_s, settle_cycles, response_cycles):
    """Reference and feedback edges of the model started in fine mode at vctrl_v, with the
    reference moved by step_s after settle_cycles."""
    loop = SampledLoop(params)
    loop.set_controls(band, divide, code, True, True, False, 1)
    loop.start(vctrl_v, True, 0.0)
    reference, feedback = [], []
    for cycle in range(settle_cycles + response_cycles):
        if cycle == settle_cycles:
            loop.phase_step(step_s)
        result = loop.step()
        reference.append(result.time_s)
        feedback.extend(result.fb_times_s)
    return np.array(reference), np.array(feedback)
