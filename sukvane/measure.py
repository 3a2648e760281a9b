"""Waveform measurements"""

from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


def _series(*arrays, names):
    """Return the arrays as finite float vectors of one length, or raise."""
    result = []
    for array, name in zip(arrays, names):
        if array is None:
            raise MeasureError(f"{name} is missing")
        try:
            vector = np.asarray(array, dtype=float)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{name} is not numeric") from error
        if vector.ndim != 1:
            raise MeasureError(f"{name} is not a vector")
        if vector.size == 0:
            raise MeasureError(f"{name} is empty")
        if not np.all(np.isfinite(vector)):
            raise MeasureError(f"{name} holds a value that is not finite")
        result.append(vector)
    if any(vector.size != result[0].size for vector in result):
        raise MeasureError(f"{', '.join(names)} differ in length")
    return result


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number") from error
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _time_value(time, value):
    time, value = _series(time, value, names=("time", "value"))
    if time.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, value


def crossings(time, value, level, edge):
    """Times where value crosses level in the direction edge ("rise" or "fall"), interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _time_value(time, value)
    level = _scalar(level, "level")

    # Find sample pairs that straddle the level
    above = value > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate inside each pair
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, periods):
    """Mean frequency in Hz over the last periods rising-edge periods."""
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasureError(f"periods must be a positive integer, not {periods!r}")
    edges = crossings(time, value, level, "rise")
    if edges.size < periods + 1:
        raise MeasureError(f"{edges.size} rising edges, {periods + 1} needed for {periods} periods")
    return periods / (edges[-1] - edges[-1 - periods])


def _edges(edges, name):
    (edges,) = _series(edges, names=(name,))
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} are not strictly increasing")
    return edges


def phase_offsets(ref_edges, fb_edges):
    """Nearest fb edge minus each ref edge, in seconds, so a lagging fb is positive."""
    ref = _edges(ref_edges, "ref edges")
    fb = _edges(fb_edges, "fb edges")

    # Compare the fb edges on either side of each ref edge, and take the earlier on a tie
    index = np.searchsorted(fb, ref)
    before = np.clip(index - 1, 0, fb.size - 1)
    after = np.clip(index, 0, fb.size - 1)
    lead, lag = fb[before] - ref, fb[after] - ref
    offsets = np.where(np.abs(lead) <= np.abs(lag), lead, lag)
    return ref, offsets


def band_figures(curves, low=0.5, high=1.3):
    """Frequency range and least adjacent-band overlap of tuning curves inside [low, high]."""
    low, high = _scalar(low, "low"), _scalar(high, "high")
    if low >= high:
        raise MeasureError(f"window [{low}, {high}] is empty")
    if not isinstance(curves, dict) or len(curves) < 2:
        raise MeasureError("band_figures needs at least two bands")

    # Span of each band and its frequency at mid-window
    middle = (low + high) / 2
    bands = []
    for band, curve in curves.items():
        try:
            control, freq = curve
        except (TypeError, ValueError) as error:
            raise MeasureError(f"band {band} is not a (vctrl, frequency) pair") from error
        control, freq = _series(control, freq, names=(f"band {band} vctrl", f"band {band} frequency"))
        inside = (control >= low) & (control <= high)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"band {band} has fewer than two points in [{low}, {high}] V")
        control, freq = control[inside], freq[inside]
        order = np.argsort(control, kind="stable")
        centre = float(np.interp(middle, control[order], freq[order]))
        bands.append((centre, float(freq.min()), float(freq.max()), band))

    # Overlap of each adjacent pair, against the narrower span
    bands.sort(key=lambda entry: entry[0])
    overlaps = []
    for (_, low_a, high_a, name_a), (_, low_b, high_b, name_b) in zip(bands, bands[1:]):
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise MeasureError(f"band {name_a} or {name_b} does not tune inside the window")
        overlaps.append(100 * (min(high_a, high_b) - max(low_a, low_b)) / narrower)

    return {
        "f_low": min(entry[1] for entry in bands),
        "f_high": max(entry[2] for entry in bands),
        "overlap_pct": min(overlaps),
    }


@dataclass
class LockResult:
    locked: bool
    started_coarse: bool
    handovers: int
    final_offset: float
    worst_deviation: float
    frequency_error: float
    window_count: int


def lock_decision(ref_edges, offsets, lc_time, lc_value, vdd, f_out, f_target, t_end,
                  hold=300e-9, band=50e-12, tolerance=1e-3):
    """Judge lock from the phase offsets, the lock-control signal and the output frequency."""
    ref = _edges(ref_edges, "ref edges")
    ref, offsets = _series(ref, offsets, names=("ref edges", "offsets"))
    if ref.size < 2:
        raise MeasureError("at least two ref edges are needed for a ref period")
    lc_time, lc_value = _time_value(lc_time, lc_value)
    vdd, f_out, f_target, t_end = (_scalar(value, name) for value, name in
                                   ((vdd, "vdd"), (f_out, "f_out"), (f_target, "f_target"), (t_end, "t_end")))
    hold, band, tolerance = (_scalar(value, name) for value, name in
                             ((hold, "hold"), (band, "band"), (tolerance, "tolerance")))
    if vdd <= 0 or f_target <= 0 or hold <= 0 or band < 0 or tolerance < 0:
        raise MeasureError("vdd, f_target and hold must be positive, band and tolerance not negative")

    # Lock-control history
    half = vdd / 2
    started_coarse = bool(lc_value[0] < half)
    handovers = int(crossings(lc_time, lc_value, half, "rise").size)
    ends_fine = bool(lc_value[-1] > half)

    # Offsets inside the hold window
    inside = (ref >= t_end - hold) & (ref <= t_end)
    window_count = int(np.count_nonzero(inside))
    if window_count:
        final_offset = float(np.mean(offsets[inside]))
        worst_deviation = float(np.max(np.abs(offsets[inside] - final_offset)))
    else:
        final_offset = worst_deviation = float("nan")
    expected = hold / float(np.median(np.diff(ref)))
    frequency_error = f_out / f_target - 1

    locked = (started_coarse and handovers >= 1 and ends_fine and window_count > 0
              and window_count >= 0.9 * expected and worst_deviation <= band
              and abs(frequency_error) <= tolerance)
    return LockResult(bool(locked), started_coarse, handovers, final_offset, worst_deviation,
                      frequency_error, window_count)


# Reference spur
SPUR_LEAST_PERIODS = 10
SPUR_SAMPLES = 4096


@dataclass
class Spur:
    lower_dbc: float
    upper_dbc: float
    worst_dbc: float
    carrier: float


def _periods(periods):
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)):
        raise MeasureError(f"periods must be a whole number, not {periods!r}")
    if periods < SPUR_LEAST_PERIODS:
        raise MeasureError(f"a record of {periods} reference periods is too short, {SPUR_LEAST_PERIODS} are needed "
                           f"to keep the sidebands {SPUR_LEAST_PERIODS} bins clear of the carrier")
    return int(periods)


def line_amplitudes(time, value, stop, periods, reference_hz, samples=SPUR_SAMPLES):
    """Peak amplitude of each line of a waveform over whole reference periods that end at stop.

    Bin k lies at k * reference_hz / periods. The waveform is read linearly between its points on
    an even grid. Bins 0 and 1 hold the mean.

    The record is weighted by a periodic Hann window, because a run started in lock still drifts
    slowly, and without a window that drift would leak into bins ten or more away. Every line that
    falls on a bin loses the same half, which is taken out, so it reads its own amplitude.
    """
    time, value = _time_value(time, value)
    periods = _periods(periods)
    stop, reference_hz = _scalar(stop, "stop"), _scalar(reference_hz, "reference frequency")
    if reference_hz <= 0:
        raise MeasureError("the reference frequency must be positive")
    start = stop - periods / reference_hz
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the record from {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the waveform "
                           f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")

    # Even grid over the record, without its end point
    count = periods * samples
    grid = start + (stop - start) * np.arange(count) / count
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    return 4 * np.abs(np.fft.rfft(window * np.interp(grid, time, value))) / count


def reference_spur(time, value, stop, periods, reference_hz=100e6, multiple=8):
    """Reference sidebands of an output at multiple times the reference, in dBc, over periods ending at stop.

    The record must span whole reference periods in lock, so that the carrier and both
    sidebands fall on bins. The carrier must be the largest line above the mean, or the output
    is not at the multiple of the reference.
    """
    if isinstance(multiple, bool) or not isinstance(multiple, (int, np.integer)) or multiple < 2:
        raise MeasureError(f"multiple must be a whole number of 2 or more, not {multiple!r}")
    lines = line_amplitudes(time, value, stop, periods, reference_hz)
    periods = int(periods)

    # Carrier and its neighbours a reference frequency away
    carrier = multiple * periods
    largest = 2 + int(np.argmax(lines[2:]))
    if largest != carrier:
        raise MeasureError(f"the largest line lies at {largest * reference_hz / periods / 1e6:.1f} MHz, not at "
                           f"the carrier of {multiple * reference_hz / 1e6:.0f} MHz")
    lower, upper = lines[carrier - periods], lines[carrier + periods]
    if lower <= 0 or upper <= 0:
        raise MeasureError("a reference sideband has no level at all, so the record can't be real")
    lower_dbc = float(20 * np.log10(lower / lines[carrier]))
    upper_dbc = float(20 * np.log10(upper / lines[carrier]))
    return Spur(lower_dbc, upper_dbc, max(lower_dbc, upper_dbc), float(lines[carrier]))


def reference_ripple(time, value, stop, periods, reference_hz=100e6):
    """Peak amplitude of a waveform's line at the reference frequency, over periods ending at stop."""
    lines = line_amplitudes(time, value, stop, periods, reference_hz)
    return float(lines[int(periods)])


def ripple_spur_dbc(gain, ripple, reference_hz=100e6):
    """Narrow-band FM sideband in dBc of an oscillator of gain Hz/V whose control carries ripple volts peak."""
    gain, ripple, reference_hz = (_scalar(number, name) for number, name in
                                  ((gain, "gain"), (ripple, "ripple"), (reference_hz, "reference frequency")))
    if gain <= 0 or ripple <= 0 or reference_hz <= 0:
        raise MeasureError("gain, ripple and reference frequency must be positive")
    return float(20 * np.log10(gain * ripple / (2 * reference_hz)))
