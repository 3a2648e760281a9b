"""Dead-zone wander"""

import argparse
import math
import time
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.signal import welch

from model import linear, search
from model import phase_noise as pn
from model.loop import DIVIDES, LoopError, SampledLoop
from model.params import ParamsError, load

SEED = 8
CYCLES = 2 ** 18
SETTLE = 2 ** 14
SEGMENT = 2 ** 16
LEAST_PERIODS = 5
VCTRL_TOLERANCE_V = 0.01
NEWTON_STEPS = 6


class WanderError(ValueError):
    pass


@dataclass
class Run:
    jitter_s: float
    frequency: np.ndarray
    phase_psd: np.ndarray
    advance_s: np.ndarray
    errors_s: np.ndarray


@dataclass
class Wander:
    carrier_hz: float
    lock_vctrl_v: float
    dead_zone_s: float
    jitter_dead_zone_s: float
    jitter_zero_s: float
    wander_s: float
    linear_s: float
    seed: int
    cycles: int
    dead_zone_run: Run
    zero_run: Run


def _count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise WanderError(f"{name} {value!r} is not a whole number from {least}")
    return int(value)


def _psd(frequency, psd, name):
    """Offset grid and PSD as checked vectors that cover the integration band."""
    if frequency is None or psd is None:
        raise WanderError(f"the {name} PSD or its offsets are missing")
    try:
        grid = pn._positive_vector(frequency, f"{name} offsets")
        level = pn._positive_vector(psd, f"{name} PSD")
    except pn.PhaseNoiseError as error:
        raise WanderError(str(error)) from error
    if grid.size != level.size:
        raise WanderError(f"the {name} PSD has {level.size} values for {grid.size} offsets")
    if grid[0] <= 0 or np.any(np.diff(grid) <= 0):
        raise WanderError(f"the {name} offsets must be positive and rising")
    low, high = pn.BAND
    if grid[0] > low * (1 + 1e-9) or grid[-1] < high * (1 - 1e-9):
        raise WanderError(f"the {name} PSD covers {grid[0]:.4g} to {grid[-1]:.4g} Hz, not the band")
    return grid, level


def _slope(grid, level, first, other):
    """Log-log slope between two grid points, zero where the PSD is zero."""
    if level[first] <= 0 or level[other] <= 0 or other == first:
        return 0.0
    return math.log(level[other] / level[first]) / math.log(grid[other] / grid[first])


def extended(bins, grid, level):
    """PSD at bins, log-log between grid points, held at its first value below the grid and a power
    law above it.

    The grid starts at the band's lower end. A flicker slope continued below it made the free-running
    phase wander by tens of nanoseconds over a run, so the loop started far outside fine mode, while
    what lies under the band does not reach the integrated jitter."""
    bins = np.asarray(bins, dtype=float)
    floor = np.log(np.maximum(level, 1e-300))
    value = np.exp(np.interp(np.log(bins), np.log(grid), floor))
    value = np.where(value <= 1e-299, 0.0, value)

    # Hold the low end and continue the high end's slope over its last decade
    below, above = bins < grid[0], bins > grid[-1]
    decade_down = max(int(np.searchsorted(grid, grid[-1] / 10)), 0)
    value[below] = level[0]
    value[above] = level[-1] * (bins[above] / grid[-1]) ** _slope(grid, level, grid.size - 1, decade_down)
    return value


def synthesise(grid, level, count, rate_hz, rng):
    """count samples at rate_hz whose one-sided PSD is level (rad^2/Hz) at grid, by shaping white noise.

    Unit white noise has a one-sided PSD of 2/rate_hz, so each bin is scaled by sqrt(S rate_hz / 2)."""
    white = rng.standard_normal(count)
    spectrum = np.fft.rfft(white)
    bins = np.fft.rfftfreq(count, 1 / rate_hz)
    spectrum[0] = 0.0
    spectrum[1:] *= np.sqrt(extended(bins[1:], grid, level) * rate_hz / 2)
    return np.fft.irfft(spectrum, count)


def integrated(phase_rad, rate_hz, carrier_hz, segment, band=pn.BAND):
    """Welch PSD of a phase sequence and its RMS jitter over band at carrier_hz.

    scipy leaves the Nyquist bin of an even segment undoubled, so it is doubled here and given the
    half bin that it covers."""
    frequency, density = welch(phase_rad, fs=rate_hz, window="hann", nperseg=segment, detrend="constant")
    density = np.array(density)
    if segment % 2 == 0:
        density[-1] *= 2
    width = rate_hz / segment
    lower = np.maximum(frequency - width / 2, band[0])
    upper = np.minimum(np.minimum(frequency + width / 2, rate_hz / 2), band[1])
    variance = float(np.sum(density * np.clip(upper - lower, 0.0, None)))
    return math.sqrt(variance) / (2 * math.pi * carrier_hz), frequency, density


class FineLock:
    """The fine-mode loop in lock, one step a reference cycle, linearised in vctrl about its lock point.

    The states are the filter's charge-weighted mean voltage less the lock vctrl, the voltage
    across R1, and the feedback edge's advance in seconds. Each cycle's fine charge is taken as
    an impulse at the reference edge, as in model/linear.py, and the bleed runs all period.
    The dead zone and the separate up and down currents follow SampledLoop."""

    def __init__(self, params, band, code, divide, vctrl_v, dead_zone_s=None):
        try:
            self.loop = SampledLoop(params)
        except (ParamsError, LoopError) as error:
            raise WanderError(f"the loop parameters are unusable: {error}") from error
        p = self.loop.p
        if isinstance(band, bool) or band not in self.loop.curves:
            raise WanderError(f"band {band!r} was not tuned, so the model has no curve for it")
        if isinstance(divide, bool) or divide not in DIVIDES:
            raise WanderError(f"divide {divide!r} is not 6, 7 or 8")
        if isinstance(code, bool) or code not in range(4):
            raise WanderError(f"pump code {code!r} is not 0 to 3")
        if isinstance(vctrl_v, bool) or not isinstance(vctrl_v, (int, float, np.floating)) \
                or not math.isfinite(vctrl_v):
            raise WanderError(f"vctrl {vctrl_v!r} is not a number")
        self.band, self.code, self.divide = int(band), int(code), int(divide)
        self.dead_zone_s = p.dead_zone_s if dead_zone_s is None else dead_zone_s
        if isinstance(self.dead_zone_s, bool) or not isinstance(self.dead_zone_s, (int, float)) \
                or not math.isfinite(self.dead_zone_s) or self.dead_zone_s < 0:
            raise WanderError(f"dead zone {self.dead_zone_s!r} is not a width in seconds")
        self.period = 1 / p.fref_hz
        self.carrier_hz = divide * p.fref_hz

        # Solve the lock vctrl on the band's curve
        curve = self.loop.curves[self.band]
        lock = float(vctrl_v)
        for _ in range(NEWTON_STEPS):
            lock += (self.carrier_hz - float(curve(lock))) / curve.slope(lock)
        if abs(lock - vctrl_v) > VCTRL_TOLERANCE_V or abs(float(curve(lock)) / self.carrier_hz - 1) > 1e-9:
            raise WanderError(f"band {band} meets {self.carrier_hz / 1e6:.0f} MHz at {lock:.4f} V, "
                              f"not near the given vctrl of {vctrl_v:.4f} V")
        self.lock_vctrl_v = lock
        self.kvco = curve.slope(lock)
        self.up_a, self.dn_a = self.loop.fine_currents(self.code)

        # Take the exact transition over a period, with the bleed as a constant input
        csum = p.c1_f + p.c2_f
        tau = p.r1_ohm * p.c1_f * p.c2_f / csum
        gain = self.kvco / self.carrier_hz
        system = np.zeros((4, 4))
        system[:3, :3] = [[0.0, 0.0, 0.0], [0.0, -1 / tau, 0.0], [gain, gain * p.c1_f / csum, 0.0]]
        system[:3, 3] = [1 / csum, 1 / p.c2_f, 0.0]
        exact = expm(system * self.period)
        self.transition = exact[:3, :3]
        self.charge = np.array([1 / csum, 1 / p.c2_f, 0.0])
        self.bleed = exact[:3, 3] * -p.fine_bleed_a
        self.bleed_a = -p.fine_bleed_a
        self.leave_s = p.range_leave_duty * self.period - p.reset_delay_s

    def fine_charge(self, error_s):
        """Fine charge for a phase error (reference less feedback, as SampledLoop reports it)."""
        half = self.dead_zone_s / 2
        if error_s > half:
            return -self.dn_a * (error_s - half)
        if error_s < -half:
            return self.up_a * (-error_s - half)
        return 0.0

    def steady(self):
        """Mean, R1 voltage and edge advance that repeat every cycle with no noise.

        The pump replaces the bleed's charge, so the error sits just outside the dead zone
        on the side that gives it."""
        charge = -self.bleed_a * self.period
        half = self.dead_zone_s / 2
        if charge < 0:
            error = half - charge / self.dn_a
        elif charge > 0:
            error = -half - charge / self.up_a
        else:
            error = 0.0
        a, g = self.transition, self.bleed
        difference = (a[1, 1] * charge * self.charge[1] + g[1]) / (1 - a[1, 1])
        mean = -(a[2, 1] * (difference + charge * self.charge[1]) + g[2]) / a[2, 0] - charge * self.charge[0]
        return mean, difference, error

    def run(self, reference_s, oscillator_s, start=None):
        """Edge advance at each reference edge and the phase error there.

        reference_s delays each reference edge, and oscillator_s advances the free-running
        oscillator's edges, both in seconds, one value a cycle."""
        reference = np.asarray(reference_s, dtype=float)
        oscillator = np.asarray(oscillator_s, dtype=float)
        if reference.ndim != 1 or reference.shape != oscillator.shape or reference.size == 0:
            raise WanderError("the reference and oscillator sequences must be of one length")
        if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(oscillator))):
            raise WanderError("a noise sequence holds a value that is not finite")
        mean, difference, advance = self.steady() if start is None else start

        # Plain floats keep the per-cycle loop quick
        (a00, a01, a02), (a10, a11, a12), (a20, a21, a22) = self.transition.tolist()
        g0, g1, g2 = self.bleed.tolist()
        c0, c1 = float(self.charge[0]), float(self.charge[1])
        half, up, dn, leave = self.dead_zone_s / 2, self.up_a, self.dn_a, self.leave_s
        total = np.empty(reference.size)
        errors = np.empty(reference.size)
        for k, (delay, free) in enumerate(zip(reference.tolist(), oscillator.tolist())):
            edge = advance + free
            error = delay + edge
            if abs(error) > leave:
                raise WanderError(f"the phase error reached {error * 1e12:.1f} ps at cycle {k}, "
                                  "so the range detector would leave fine mode")
            if error > half:
                charge = -dn * (error - half)
            elif error < -half:
                charge = up * (-error - half)
            else:
                charge = 0.0
            total[k] = edge
            errors[k] = error
            mean += charge * c0
            difference += charge * c1
            mean, difference, advance = (a00 * mean + a01 * difference + a02 * advance + g0,
                                         a10 * mean + a11 * difference + a12 * advance + g1,
                                         a20 * mean + a21 * difference + a22 * advance + g2)
        return total, errors


def split(shaped, loop, frequency, reference=("pump",)):
    """Free-running and reference-side PSDs from output PSDs that a loop has shaped.

    The named reference sources were low-passed by L/(1+L), and every other source high-passed
    by 1/(1+L)."""
    if not isinstance(shaped, dict) or not shaped:
        raise WanderError("the shaped PSDs must be a dict of one or more sources")
    missing = [name for name in reference if name not in shaped]
    if missing:
        raise WanderError(f"no shaped PSD for the reference source {missing[0]}")
    low_pass, high_pass = pn.loop_shapes(loop, frequency)
    free = np.zeros(len(frequency))
    side = np.zeros(len(frequency))
    for name, psd in shaped.items():
        psd = np.asarray(psd, dtype=float)
        if psd.shape != free.shape:
            raise WanderError(f"the shaped PSD of {name} does not match the offsets")
        if name in reference:
            side += psd / low_pass
        else:
            free += psd / high_pass
    return free, side


def run(params, band, code, divide, vctrl_v, frequency, free_psd, reference_psd, dead_zone_s=None,
        seed=SEED, cycles=CYCLES, settle=SETTLE, segment=SEGMENT):
    """Jitter of the fine loop in lock over the band, from sampled runs with and without the dead zone.

    free_psd is the free-running oscillator phase PSD and reference_psd the reference-side phase
    PSD (both one-sided, rad^2/Hz at the carrier) on the offsets frequency. Both are realised once
    from the seed and drive both runs. dead_zone_s overrides the parameters' dead zone."""
    grid, free = _psd(frequency, free_psd, "free-running")
    _, side = _psd(grid, reference_psd, "reference-side")
    _count(seed, "seed", 0)
    cycles = _count(cycles, "cycles", 2)
    settle = _count(settle, "settle", 0)
    segment = _count(segment, "segment", 2)
    zone = FineLock(params, band, code, divide, vctrl_v, dead_zone_s)
    zero = FineLock(params, band, code, divide, vctrl_v, 0.0)
    rate = params.fref_hz
    low, high = pn.BAND
    if rate / 2 < high * (1 - 1e-9):
        raise WanderError(f"a {rate / 1e6:.0f} MHz reference samples only up to {rate / 2e6:.0f} MHz, "
                          f"below the band's {high / 1e6:.0f} MHz")
    if cycles < LEAST_PERIODS * rate / low:
        raise WanderError(f"{cycles} cycles hold fewer than {LEAST_PERIODS} periods of {low / 1e3:.0f} kHz")
    if segment > cycles or rate / segment > low / 2:
        raise WanderError(f"a segment of {segment} cycles must fit the run and resolve {low / 2e3:.0f} kHz")

    # Realise the noise once for both runs
    rng = np.random.default_rng(seed)
    count = settle + cycles
    omega = 2 * math.pi * zone.carrier_hz
    oscillator = synthesise(grid, free, count, rate, rng) / omega
    reference = synthesise(grid, side, count, rate, rng) / omega

    # Start both from zero, since the loop starts in lock
    oscillator -= oscillator[0]
    reference -= reference[0]

    # Run with and without the dead zone
    results = []
    for model in (zone, zero):
        advance, errors = model.run(reference, oscillator)
        phase = omega * advance[settle:]
        jitter, bins, density = integrated(phase, rate, zone.carrier_hz, segment)
        results.append(Run(jitter, bins, density, advance[settle:], errors[settle:]))

    # Integrate the same noise through the linear loop
    loop = linear.sampled_loop((zero.up_a + zero.dn_a) / 2, zero.kvco, zero.divide, params.r1_ohm, params.c1_f,
                               params.c2_f, rate)
    low_pass, high_pass = pn.loop_shapes(loop, grid)
    linear_s = pn.integrated_jitter(grid, free * high_pass + side * low_pass, zone.carrier_hz)
    with_zone, without = results
    wander = math.sqrt(max(0.0, with_zone.jitter_s ** 2 - without.jitter_s ** 2))
    return Wander(zone.carrier_hz, zone.lock_vctrl_v, zone.dead_zone_s, with_zone.jitter_s, without.jitter_s,
                  wander, linear_s, seed, cycles, with_zone, without)


def ring_psd(frequency, level_dbc, offset_hz=1e6):
    """Free-running phase PSD with a 1/f^2 slope through level_dbc at offset_hz."""
    return float(pn.from_dbc_per_hz(level_dbc)) * (offset_hz / np.asarray(frequency, dtype=float)) ** 2


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Dead-zone wander of the fine loop from sampled runs")
    parser.add_argument("params", help="model parameter set (JSON)")
    parser.add_argument("--divide", type=int, default=8)
    parser.add_argument("--band", type=int, help="band, from the model's band search if left out")
    parser.add_argument("--code", type=int, help="pump code, from the model's band search if left out")
    parser.add_argument("--ring-dbc", type=float, default=-95.0, help="free-running L(1 MHz), 1/f^2 slope")
    parser.add_argument("--dead-zone-ps", type=float, nargs="*", default=[],
                        help="dead zones to run besides the set's own")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    options = parser.parse_args(arguments)

    params = load(options.params)
    band, code = options.band, options.code
    if band is None or code is None:
        print(f"searching for the N = {options.divide} band on the model", flush=True)
        found = search.band_search(search.loop_counter(SampledLoop(params)), options.divide)
        if found.code is None:
            raise WanderError(f"band search at N = {options.divide} failed calibration")
        band = found.band if band is None else band
        code = found.code if code is None else code
    target = options.divide * params.fref_hz
    vctrl = SampledLoop(params).curves[band].solve(target)
    if vctrl is None:
        raise WanderError(f"band {band} never reaches {target / 1e6:.0f} MHz")
    frequency = pn.offsets()
    free = ring_psd(frequency, options.ring_dbc)
    side = np.zeros(frequency.size)
    print(f"{params.corner}: band {band}, code {code >> 1}{code & 1}, N = {options.divide}, vctrl {vctrl:.4f} V, "
          f"ring {options.ring_dbc:.1f} dBc/Hz at 1 MHz with a 1/f^2 slope, no reference-side noise, "
          f"seed {options.seed}, {options.cycles} cycles", flush=True)

    # Run each dead zone in turn
    zones = [None] + [value * 1e-12 for value in options.dead_zone_ps]
    for zone in zones:
        started = time.process_time()
        value = run(params, band, code, options.divide, vctrl, frequency, free, side, zone, options.seed,
                    options.cycles)
        used = time.process_time() - started
        label = "the set's own" if zone is None else "a trial"
        print(f"dead zone {value.dead_zone_s * 1e12:.2f} ps ({label}): jitter {value.jitter_dead_zone_s * 1e12:.3f} ps, "
              f"without dead zone {value.jitter_zero_s * 1e12:.3f} ps, linear {value.linear_s * 1e12:.3f} ps, "
              f"wander {value.wander_s * 1e12:.3f} ps (estimates), {used:.1f} processor-seconds", flush=True)


if __name__ == "__main__":
    main()
