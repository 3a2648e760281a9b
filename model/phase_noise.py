"""Phase noise shaping and jitter"""

import math

import control
import numpy as np

BOLTZMANN = 1.380649e-23
BAND = (10e3, 50e6)
POINTS_PER_DECADE = 50


class PhaseNoiseError(ValueError):
    pass


def _positive_vector(values, name):
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise PhaseNoiseError(f"{name} is not numeric") from error
    if vector.ndim != 1 or vector.size < 2:
        raise PhaseNoiseError(f"{name} must be a vector of at least two values")
    if not np.all(np.isfinite(vector)) or np.any(vector < 0):
        raise PhaseNoiseError(f"{name} holds a negative or non-finite value")
    return vector


def offsets(band=BAND, per_decade=POINTS_PER_DECADE):
    """Log-spaced offset frequencies across band, both ends included."""
    low, high = band
    if not 0 < low < high:
        raise PhaseNoiseError(f"the band {band} is not a rising pair of positive frequencies")
    count = max(2, int(round(math.log10(high / low) * per_decade)) + 1)
    return np.logspace(math.log10(low), math.log10(high), count)


def dbc_per_hz(phase_psd):
    """Single-sideband phase noise L(f) in dBc/Hz of a one-sided phase PSD in rad^2/Hz."""
    return 10 * np.log10(np.asarray(phase_psd, dtype=float) / 2)


def from_dbc_per_hz(level):
    """One-sided phase PSD in rad^2/Hz of L(f) in dBc/Hz."""
    return 2 * 10 ** (np.asarray(level, dtype=float) / 10)


def integrated_jitter(frequency, phase_psd, carrier_hz, band=BAND):
    """RMS jitter in s of a one-sided phase PSD (rad^2/Hz) at carrier_hz, integrated over band,
    sqrt(integral of S_phi df) / (2 pi carrier_hz).

    The PSD is interpolated as a straight line in log-log between its points, and each piece is
    integrated exactly, so a power law between two points is integrated without error. The points
    must cover the band."""
    frequency = _positive_vector(frequency, "frequency")
    phase_psd = _positive_vector(phase_psd, "phase PSD")
    if frequency.size != phase_psd.size:
        raise PhaseNoiseError("frequency and phase PSD differ in length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise PhaseNoiseError("frequency must be positive and rising")
    if not carrier_hz > 0:
        raise PhaseNoiseError("the carrier must be a positive frequency")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise PhaseNoiseError(f"the PSD covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not the band")

    # Clip to the band on the log-log line
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    with np.errstate(divide="ignore"):
        level = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(phase_psd, 1e-300))))

    # Exact integral of each power-law piece
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], level[:-1], level[1:]):
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return math.sqrt(total) / (2 * math.pi * carrier_hz)


def loop_shapes(loop, frequency):
    """|H|^2 of the reference path (low pass) and of the VCO path (high pass) of a loop.

    loop is the open loop from phase error to feedback, a python-control system. The reference
    path is L/(1+L), which is 1 at low offsets, and the VCO path is 1/(1+L)."""
    frequency = _positive_vector(frequency, "frequency")
    response = control.frequency_response(loop, 2 * math.pi * frequency)
    open_loop = np.asarray(response.complex).ravel()
    if np.any(~np.isfinite(open_loop)):
        raise PhaseNoiseError("the open loop is not finite")
    return np.abs(open_loop / (1 + open_loop)) ** 2, np.abs(1 / (1 + open_loop)) ** 2


def current_to_time(current_psd, pump_a, fref_hz):
    """Reference-referred timing PSD (s^2/Hz) of a pump current noise (A^2/Hz).

    A current i for a whole reference period carries the charge that the pump gives for an edge
    error of i / pump_a periods."""
    if not pump_a > 0 or not fref_hz > 0:
        raise PhaseNoiseError("the pump current and the reference must be positive")
    return np.asarray(current_psd, dtype=float) / (pump_a * fref_hz) ** 2


def time_to_phase(time_psd, carrier_hz):
    """Phase PSD (rad^2/Hz) at carrier_hz of an edge timing PSD (s^2/Hz)."""
    return (2 * math.pi * carrier_hz) ** 2 * np.asarray(time_psd, dtype=float)


def control_to_phase(voltage_psd, kvco_hz_per_v, frequency):
    """Free-running phase PSD (rad^2/Hz) of a voltage noise (V^2/Hz) on vctrl.

    The frequency deviation kvco v integrates to a phase of 2 pi kvco v / (2 pi j f)."""
    frequency = _positive_vector(frequency, "frequency")
    return np.asarray(voltage_psd, dtype=float) * (kvco_hz_per_v / frequency) ** 2


def frequency_to_phase(frequency_psd, frequency):
    """Free-running phase PSD (rad^2/Hz) of a frequency noise (Hz^2/Hz).

    A frequency deviation df integrates to a phase of 2 pi df / (2 pi j f)."""
    frequency = _positive_vector(frequency, "frequency")
    return np.asarray(frequency_psd, dtype=float) / frequency ** 2


def resistor_to_control(r1_ohm, c1_f, c2_f, temp_c, frequency):
    """Voltage PSD (V^2/Hz) on vctrl of R1's thermal noise, with the pump's output open.

    R1's noise voltage sits in series with C1, and C2 across both, so vctrl sees it through
    C1 / (C1 + C2 + j 2 pi f R1 C1 C2)."""
    frequency = _positive_vector(frequency, "frequency")
    thermal = 4 * BOLTZMANN * (temp_c + 273.15) * r1_ohm
    divider = c1_f / np.abs(c1_f + c2_f + 2j * math.pi * frequency * r1_ohm * c1_f * c2_f)
    return thermal * divider ** 2


def ring_phase_noise(sensitivity, white, flicker, frequency, nodes):
    """Free-running phase PSD (rad^2/Hz) of the ring from its ISF and its device noise.

    sensitivity holds the ISF over one cycle in rad/C (gamma(x) / q_max) at evenly spaced cycle
    points x, white the white noise current PSD (A^2/Hz) into the node at those points, and
    flicker the remaining low-frequency part, one row per point and one column per offset.
    After Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators",
    sections III and IV, with the noise cyclostationary:

        S_phi(f) = nodes * [ mean_x(G(x)^2 S_w(x)) + mean_x(G(x) sqrt(S_fl(x, f)))^2 ] / (2 pi f)^2

    The white part reaches the phase through every harmonic of the ISF, which sums to its
    mean square. The flicker part changes little over a cycle, so at each point it is the same
    slow current scaled by sqrt(S_fl(x, f)), and only the ISF's mean (gamma_dc) turns it into
    phase. Every node is taken to carry the same ISF and noise shifted in time, and the nodes'
    noise to be independent. L(f) is half of S_phi."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    frequency = _positive_vector(frequency, "frequency")
    if sensitivity.ndim != 1 or white.shape != sensitivity.shape:
        raise PhaseNoiseError("the ISF and the white noise need one value at each cycle point")
    if flicker.shape != (sensitivity.size, frequency.size):
        raise PhaseNoiseError("the flicker noise needs one row a cycle point and one column an offset")
    if np.any(white < 0) or np.any(flicker < 0) or not nodes >= 1:
        raise PhaseNoiseError("noise PSDs must not be negative, and the ring must have a node")
    thermal = np.mean(sensitivity ** 2 * white)
    slow = np.mean(sensitivity[:, None] * np.sqrt(flicker), axis=0) ** 2
    return nodes * (thermal + slow) / (2 * math.pi * frequency) ** 2


def figure_of_merit(level_dbc, offset_hz, carrier_hz, power_w):
    """Oscillator figure of merit, -L + 20 log(f0 / df) - 10 log(P / 1 mW), in dB."""
    return -level_dbc + 20 * math.log10(carrier_hz / offset_hz) - 10 * math.log10(power_w / 1e-3)


def level_from_merit(merit_db, offset_hz, carrier_hz, power_w):
    """L(df) in dBc/Hz that an oscillator of the given figure of merit reaches."""
    return -merit_db + 20 * math.log10(carrier_hz / offset_hz) - 10 * math.log10(power_w / 1e-3)
