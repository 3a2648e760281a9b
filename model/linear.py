"""Linearised sampled loop"""

import math
from dataclasses import dataclass

import control
import numpy as np
from scipy.linalg import expm


class LinearError(ValueError):
    pass


@dataclass
class Figures:
    bandwidth_hz: float
    phase_margin_deg: float
    crossover_hz: float
    peaking_db: float


def sampled_loop(current_a, kvco_hz_per_v, divide, r1_ohm, c1_f, c2_f, fref_hz):
    """Open-loop transfer from phase error to feedback delay, one sample a reference cycle.

    The detector gives a charge current_a times the error at each reference
    edge. The filter states are the charge-weighted mean of the two capacitor
    voltages and the voltage across R1, and the third state is the feedback
    edge's advance in seconds. This is the third-order loop of "Design of a
    Phase-Locked Loop Using a Switched-Capacitor Loop Filter", section 2.2,
    sampled once a reference cycle instead of taken in continuous time.
    """
    for name, value in (("current", current_a), ("gain", kvco_hz_per_v), ("divide", divide),
                        ("r1", r1_ohm), ("c1", c1_f), ("c2", c2_f), ("fref", fref_hz)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise LinearError(f"{name} must be a positive finite number, not {value!r}")
    period = 1 / fref_hz
    csum = c1_f + c2_f
    tau = r1_ohm * c1_f * c2_f / csum
    gain = kvco_hz_per_v / (divide * fref_hz)

    # Continuous states and their exact transition over one period
    a = np.array([[0.0, 0.0, 0.0],
                  [0.0, -1 / tau, 0.0],
                  [gain, gain * c1_f / csum, 0.0]])
    b = np.array([[1 / csum], [1 / c2_f], [0.0]])
    transition = expm(a * period)

    # A charge impulse just after each sample
    return control.ss(transition, transition @ b * current_a, [[0.0, 0.0, 1.0]], [[0.0]], period)


def figures(loop, points=20000):
    """-3 dB bandwidth of the closed loop and phase margin of the open loop."""
    period = loop.dt
    nyquist = 0.5 / period
    frequency = np.logspace(math.log10(nyquist) - 5, math.log10(nyquist) - 1e-6, points)
    response = control.frequency_response(loop, 2 * math.pi * frequency)
    open_loop = np.asarray(response.complex).ravel()
    closed = open_loop / (1 + open_loop)
    magnitude = np.abs(closed)
    if np.any(~np.isfinite(magnitude)):
        raise LinearError("the loop response is not finite")

    # The closed loop must be stable
    poles = control.poles(control.feedback(loop, 1))
    if np.any(np.abs(poles) >= 1):
        raise LinearError("the closed loop is unstable")

    # First fall through -3 dB
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise LinearError("the -3 dB point lies outside the swept range")
    k = int(below[0])
    bandwidth = _crossing(frequency, 20 * np.log10(magnitude), -10 * math.log10(2), k)

    # Unity gain of the open loop
    gain = np.abs(open_loop)
    under = np.flatnonzero(gain < 1)
    if under.size == 0 or under[0] == 0:
        raise LinearError("the open-loop gain does not cross unity in the swept range")
    k = int(under[0])
    crossover = _crossing(frequency, 20 * np.log10(gain), 0.0, k)
    phase = np.unwrap(np.angle(open_loop))
    phase_at = np.interp(math.log(crossover), np.log(frequency), phase)
    margin = math.degrees(math.pi + phase_at)
    return Figures(bandwidth, margin, crossover, float(20 * np.log10(magnitude.max())))


def _crossing(frequency, value_db, level_db, k):
    """Frequency between points k-1 and k where value_db meets level_db, log-interpolated."""
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = value_db[k - 1], value_db[k]
    return math.exp(x0 + (level_db - y0) * (x1 - x0) / (y1 - y0))


def pump_figures(params, loop_model, band, code, divide, vctrl_v, mode):
    """Figures of the fine or coarse loop at a lock point, with the band's local gain."""
    kvco = loop_model.curves[band].slope(vctrl_v)
    if mode == "fine":
        up, dn = loop_model.fine_currents(code)
    elif mode == "coarse":
        up, dn = params.coarse_up_a[code], params.coarse_dn_a[code]
    else:
        raise LinearError(f"mode must be fine or coarse, not {mode!r}")
    return figures(sampled_loop((up + dn) / 2, kvco, divide, params.r1_ohm, params.c1_f, params.c2_f,
                                params.fref_hz))
