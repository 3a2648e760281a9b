"""Lock time from a nonlinear run"""

import math
from dataclasses import dataclass

import numpy as np

from model.loop import SampledLoop

LOCK_BAND_S = 50e-12
MAX_CYCLES = 1500
HOLD_CYCLES = 200
PRESET_CYCLES = 4
STARTS = 8


class LockError(RuntimeError):
    pass


@dataclass
class LockRun:
    lock_time_s: float
    start_error_s: float
    errors_s: np.ndarray
    vctrl_v: np.ndarray
    lc: np.ndarray


def settled_index(errors, lc, band=LOCK_BAND_S, hold=HOLD_CYCLES):
    """First cycle from which every error stays within band in fine mode, or None.

    The run must go on for hold cycles past that point."""
    errors, lc = np.asarray(errors, dtype=float), np.asarray(lc, dtype=bool)
    if errors.size == 0 or errors.size != lc.size:
        raise LockError("errors and modes must be non-empty and of one length")
    good = np.isfinite(errors) & (np.abs(errors) <= band) & lc
    if not good[-1]:
        return None
    bad = np.flatnonzero(~good)
    first = int(bad[-1]) + 1 if bad.size else 0
    if errors.size - first < hold:
        return None
    return first


def lock_run(params, band, code, divide, start_error_s, cycles=MAX_CYCLES, acq4=False):
    """Release preset at mid-rail in coarse mode with a first feedback edge start_error_s
    before the reference edge, and run until the error has held within the band.

    With acq4 the sequential detector runs divided by 4 throughout, and start_error_s,
    which may then span several periods, lies between the divided edges."""
    loop = SampledLoop(params)
    loop.set_controls(band, divide, code, False, False, True, 1, acq4=acq4)
    for _ in range(PRESET_CYCLES):
        loop.step()
    loop.start(loop.vctrl, False, start_error_s)
    loop.set_controls(band, divide, code, True, True, False, 1, acq4=acq4)

    # Step until settled or out of cycles
    errors, vctrl, modes = [], [], []
    released = loop.next_ref
    while len(errors) < cycles:
        cycle = loop.step()
        errors.append(cycle.phase_error_s)
        vctrl.append(cycle.vctrl_v)
        modes.append(cycle.lc)
        if len(errors) > HOLD_CYCLES and settled_index(errors, modes) is not None:
            break
    first = settled_index(errors, modes)
    time = math.inf if first is None else first * loop.period
    del released
    return LockRun(time, start_error_s, np.array(errors), np.array(vctrl), np.array(modes))


def start_errors(params, starts=STARTS, periods=1):
    """First errors spread evenly across a span of whole reference periods, centred on zero."""
    return [(k / starts - 0.5) * periods / params.fref_hz for k in range(starts)]


def lock_runs(params, band, code, divide, errors, acq4=False):
    return [lock_run(params, band, code, divide, error, acq4=acq4) for error in errors]


def worst(runs):
    if not runs:
        raise LockError("no lock runs to judge")
    return max(runs, key=lambda run: run.lock_time_s)


def lock_time(params, band, code, divide, starts=STARTS, acq4=False):
    """Worst lock time over first errors spread evenly across one reference period."""
    return worst(lock_runs(params, band, code, divide, start_errors(params, starts), acq4))
