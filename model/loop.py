"""Sampled charge-pump loop"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

from model.params import check

DIVIDES = (6, 7, 8)
PRESET_LEVELS = {0: 1 / 3, 1: 1 / 2, 2: 2 / 3}
GRID_S = 25e-12
FLOOR_HZ = 1e6

# Preset ladder and R1 of loop_filter.spice at their drawn values
LADDER_SEGMENT_OHM = 20e3
R1_NOMINAL_OHM = 15e3

# Thevenin resistance of the ladder tap in segments, with one segment shorted for 1/3 and 2/3
LADDER_SEGMENTS = {0: 2 / 3, 1: 1.0, 2: 2 / 3}

# Below this the filter counts as settled at the preset level
PRESET_SETTLED_V = 1e-6


class LoopError(ValueError):
    pass


@dataclass
class Cycle:
    time_s: float
    vctrl_v: float
    vc1_v: float
    fvco_hz: float
    phase_error_s: float
    lc: bool
    fb_edges: int
    fb4_phase: float
    range_v: float
    fb_times_s: list = field(default_factory=list)


def filter_step(mean_v, difference_v, current_a, span_s, r1_ohm, c1_f, c2_f):
    """Exact update of the filter over span_s at a constant current.

    mean_v is the charge-weighted mean of the C1 and C2 voltages, which only the
    current moves, and difference_v the voltage across R1, which relaxes with
    R1 in series with C1 and C2.
    """
    csum = c1_f + c2_f
    tau = r1_ohm * c1_f * c2_f / csum
    final = current_a * r1_ohm * c1_f / csum
    return (mean_v + current_a * span_s / csum,
            final + (difference_v - final) * math.exp(-span_s / tau))


def control_voltage(mean_v, difference_v, c1_f, c2_f):
    return mean_v + c1_f * difference_v / (c1_f + c2_f)


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise LoopError(f"{name} {value!r} is not a number")
    if not math.isfinite(float(value)) or value <= 0:
        raise LoopError(f"{name} {value!r} is not a positive number")
    return float(value)


def ladder_resistance(r1_ohm, psel):
    """Thevenin resistance of the preset ladder at a psel code.

    The ladder is the same xhigh_po material as R1, so its drawn segment value is
    scaled by the corner's measured R1 over R1's drawn value.
    """
    if psel not in LADDER_SEGMENTS:
        raise LoopError(f"psel {psel!r} is not 0, 1 or 2")
    return LADDER_SEGMENTS[psel] * LADDER_SEGMENT_OHM * _positive(r1_ohm, "R1") / R1_NOMINAL_OHM


def preset_poles(ladder_ohm, r1_ohm, c1_f, c2_f):
    """System matrix and poles of C1 charged through the ladder with C2 behind R1.

    The two-node network has two real poles, so its response is the matrix
    exponential of a 2x2 system, written in closed form by _relax.
    """
    ladder_ohm = _positive(ladder_ohm, "ladder resistance")
    r1_ohm = _positive(r1_ohm, "R1")
    c1_f, c2_f = _positive(c1_f, "C1"), _positive(c2_f, "C2")
    a11 = -(1 / ladder_ohm + 1 / r1_ohm) / c1_f
    a12 = 1 / (r1_ohm * c1_f)
    a21 = 1 / (r1_ohm * c2_f)
    a22 = -1 / (r1_ohm * c2_f)
    half = (a11 + a22) / 2
    root = math.sqrt(half * half - (a11 * a22 - a12 * a21))
    return a11, a12, a21, a22, half - root, half + root


def _relax(poles, y1, y2, span):
    """Deviations of the C1 and vctrl nodes from the level after span (a number or an array)."""
    a11, a12, a21, a22, fast, slow = poles

    # exp(At) = (e^(slow t) (A - fast I) - e^(fast t) (A - slow I)) / (slow - fast)
    e_slow, e_fast = np.exp(slow * span), np.exp(fast * span)
    scale = 1 / (slow - fast)
    new1 = scale * (e_slow * ((a11 - fast) * y1 + a12 * y2) - e_fast * ((a11 - slow) * y1 + a12 * y2))
    new2 = scale * (e_slow * (a21 * y1 + (a22 - fast) * y2) - e_fast * (a21 * y1 + (a22 - slow) * y2))
    return new1, new2


def preset_step(vc1_v, vctrl_v, level_v, span_s, ladder_ohm, r1_ohm, c1_f, c2_f):
    """C1 and vctrl node voltages after span_s (a number or an array), with C1 charged
    toward level_v through the ladder and C2 following it through R1."""
    poles = preset_poles(ladder_ohm, r1_ohm, c1_f, c2_f)
    span = np.asarray(span_s, dtype=float)
    if np.any(~np.isfinite(span)) or np.any(span < 0):
        raise LoopError("preset span must be finite and not negative")
    new1, new2 = _relax(poles, vc1_v - level_v, vctrl_v - level_v, span)
    return level_v + new1, level_v + new2


class Curve:
    """f(vctrl) of one band, monotone between points and straight past the ends."""

    def __init__(self, vctrl, frequency):
        self.vctrl = np.asarray(vctrl, dtype=float)
        self.frequency = np.asarray(frequency, dtype=float)
        self.inner = PchipInterpolator(self.vctrl, self.frequency)
        self.low_slope = (self.frequency[1] - self.frequency[0]) / (self.vctrl[1] - self.vctrl[0])
        self.high_slope = (self.frequency[-1] - self.frequency[-2]) / (self.vctrl[-1] - self.vctrl[-2])

    def __call__(self, vctrl):
        vctrl = np.asarray(vctrl, dtype=float)
        low, high = self.vctrl[0], self.vctrl[-1]
        result = self.inner(np.clip(vctrl, low, high))
        result = np.where(vctrl < low, self.frequency[0] + self.low_slope * (vctrl - low), result)
        result = np.where(vctrl > high, self.frequency[-1] + self.high_slope * (vctrl - high), result)
        return np.maximum(result, FLOOR_HZ)

    def slope(self, vctrl):
        vctrl = float(vctrl)
        if vctrl < self.vctrl[0]:
            return self.low_slope
        if vctrl > self.vctrl[-1]:
            return self.high_slope
        return float(self.inner.derivative()(vctrl))

    def solve(self, frequency):
        """vctrl where the curve meets frequency, or None if it never does over the curve and its ends."""
        grid = np.linspace(self.vctrl[0] - 0.5, self.vctrl[-1] + 0.5, 2001)
        values = self(grid) - frequency
        index = np.flatnonzero(np.diff(np.sign(values)) != 0)
        if index.size == 0:
            return None
        k = int(index[0])
        return float(grid[k] - values[k] * (grid[k + 1] - grid[k]) / (values[k + 1] - values[k]))


class SampledLoop:
    """The loop stepped one reference cycle at a time.

    Between events the pump current is constant, so the filter is solved in
    closed form and the oscillator phase is integrated on a 25 ps grid. The
    sequential detector always runs, since the range detector filters its
    pulses in both modes. Its up and down flops set on the reference and
    feedback edges and clear reset_delay_s after both are set. The coarse pump
    follows them. The fine pump delivers only the difference pulse, starting
    half the dead zone late, at the current that makes its charge per second
    of offset equal the measured PFD gain. The arrangement of the two
    detectors, their pumps and the range detector follows "A Study on the
    Optimum Design of Charge Pump PLL with Dual Phase Frequency Detectors",
    section 2.2. Under preset the pumps are off and C1 charges toward the psel
    level through the ladder, so a level change takes a few hundred ns to settle.

    With acq4 the sequential detector compares every fourth reference edge with
    every fourth feedback edge, through two div4 counters that always run, as
    in figure 12 of section 2.3 of that paper. Its pulse then carries the time
    between the divided edges, up to four periods, once every four cycles, and
    the range detector compares its filtered duty with the acq4 thresholds. The
    fine pump still follows every edge.
    """

    def __init__(self, params):
        self.p = check(params)
        self.period = 1 / self.p.fref_hz
        self.curves = {band: Curve(*curve) for band, curve in self.p.bands.items()}
        self.csum = self.p.c1_f + self.p.c2_f
        self.tau = self.p.r1_ohm * self.p.c1_f * self.p.c2_f / self.csum
        self.ladder_ohm = {psel: ladder_resistance(self.p.r1_ohm, psel) for psel in PRESET_LEVELS}
        self.preset_poles = {psel: preset_poles(ohm, self.p.r1_ohm, self.p.c1_f, self.p.c2_f)
                             for psel, ohm in self.ladder_ohm.items()}

        # Controls
        self.band, self.divide, self.code = min(self.curves), 8, 1
        self.en_coarse = self.en_fine = False
        self.preset, self.psel, self.pd = True, 1, False
        self.acq4 = False

        # Filter held at mid-rail, range detector in coarse mode
        self.mean_v = self.p.vdd / 2
        self.difference_v = 0.0
        self.range_v = 1.0
        self.lc = False

        # Time, oscillator and divider
        self.t = 0.0
        self.next_ref = 0.0
        self.phase = 0.0
        self.fb_previous = 0.0
        self.fb_next = float(self.divide)
        self.fb_count = 0
        self.last_fb = -math.inf

        # Detector flops
        self.up = self.dn = False
        self.up_since = self.dn_since = 0.0
        self.reset_at = None

        # Divided detector flops, and the edges left to each divided edge
        self.divided_up = self.divided_dn = False
        self.divided_reset_at = None
        self.ref_left = self.fb_left = 1

    # Controls

    def set_controls(self, band, divide, code, en_coarse, en_fine, preset, psel, pd=False, acq4=False):
        if band not in self.curves:
            raise LoopError(f"band {band} was not tuned, so the model has no curve for it")
        if divide not in DIVIDES:
            raise LoopError(f"divide {divide} is not 6, 7 or 8")
        if code not in range(4):
            raise LoopError(f"pump code {code} is not 0 to 3")
        if psel not in PRESET_LEVELS:
            raise LoopError(f"psel {psel} is not 0, 1 or 2")
        self.band, self.divide, self.code = int(band), int(divide), int(code)
        self.en_coarse, self.en_fine = bool(en_coarse), bool(en_fine)
        self.preset, self.psel, self.pd = bool(preset), int(psel), bool(pd)
        if bool(acq4) != self.acq4:
            self._clear_divided()
        self.acq4 = bool(acq4)
        if self.preset:
            self._hold_range()

    def phase_step(self, seconds):
        """Move every later reference edge by seconds (later if positive)."""
        self.next_ref += float(seconds)

    def start(self, vctrl_v, lc, phase_error_s):
        """Place the loop at vctrl with both capacitors charged, in a mode, with a
        divided feedback edge phase_error_s before a divided reference edge.

        The error may span several periods. The undivided detectors see it less
        the nearest whole number of periods, and the divided detector whole."""
        self.mean_v, self.difference_v = float(vctrl_v), 0.0
        self.lc = bool(lc)
        self.range_v = 0.0 if self.lc else 1.0
        self.up = self.dn = False
        self.reset_at = None
        self._clear_divided()

        # Split the error into whole periods and the rest
        periods = math.floor(float(phase_error_s) / self.period + 0.5)
        remainder = float(phase_error_s) - periods * self.period

        # Divide the edges so that both divided edges lie ahead, periods apart
        self.ref_left = 1 + max(periods, 0)
        self.fb_left = 1 + max(-periods, 0)

        # Skip a reference edge if its feedback edge would lie in the past
        edge = self.next_ref - remainder
        while edge < self.t:
            edge += self.period
            self.next_ref += self.period
        frequency = float(self.curves[self.band](self.vctrl))
        self.fb_next = self.phase + (edge - self.t) * frequency
        self.fb_previous = self.fb_next - self.divide

    # Filter state

    @property
    def vctrl(self):
        return control_voltage(self.mean_v, self.difference_v, self.p.c1_f, self.p.c2_f)

    @property
    def vc1(self):
        return self.vctrl - self.difference_v

    @property
    def preset_level(self):
        return PRESET_LEVELS[self.psel] * self.p.vdd

    def _hold_range(self):
        self.range_v = 1.0
        self.lc = False

    def _clear_divided(self):
        self.divided_up = self.divided_dn = False
        self.divided_reset_at = None

    @property
    def sequential(self):
        """Up and down of the sequential detector, whose inputs are divided by 4 with acq4."""
        if self.acq4:
            return self.divided_up, self.divided_dn
        return self.up, self.dn

    def _trajectory(self, span, current):
        """mean_v and difference_v after span (a number or an array) at a constant pump
        current, or charging from the ladder under preset."""
        if self.preset:
            level = self.preset_level
            off_c1, off_vctrl = _relax(self.preset_poles[self.psel], self.vc1 - level, self.vctrl - level, span)
            return level + (self.p.c1_f * off_c1 + self.p.c2_f * off_vctrl) / self.csum, off_vctrl - off_c1
        final = current * self.p.r1_ohm * self.p.c1_f / self.csum
        return (self.mean_v + current * span / self.csum,
                final + (self.difference_v - final) * np.exp(-span / self.tau))

    # Pumps

    def fine_currents(self, code=None):
        reference = (self.p.fine_up_a[1] + self.p.fine_dn_a[1]) / 2
        scale = self.p.pfd_gain / reference
        code = self.code if code is None else code
        return self.p.fine_up_a[code] * scale, self.p.fine_dn_a[code] * scale

    def _current(self, t):
        """Pump current into the filter at time t, with the states as they are."""
        if self.preset:
            return 0.0
        if not self.lc:
            if not self.en_coarse:
                return 0.0
            up, dn = self.sequential
            return self.p.coarse_up_a[self.code] * up - self.p.coarse_dn_a[self.code] * dn
        if not self.en_fine:
            return 0.0
        up, dn = self.fine_currents()
        half = self.p.dead_zone_s / 2
        current = -self.p.fine_bleed_a
        if self.up and not self.dn and t >= self.up_since + half:
            current += up
        if self.dn and not self.up and t >= self.dn_since + half:
            current -= dn
        return current

    def _next_event(self, t):
        """Earliest time after t where the detector or the fine pump changes by itself."""
        times = []
        if self.reset_at is not None:
            times.append(self.reset_at)
        if self.acq4 and self.divided_reset_at is not None:
            times.append(self.divided_reset_at)
        if self.lc and not self.preset:
            half = self.p.dead_zone_s / 2
            if self.up and not self.dn and self.up_since + half > t:
                times.append(self.up_since + half)
            if self.dn and not self.up and self.dn_since + half > t:
                times.append(self.dn_since + half)
        return min(times) if times else math.inf

    # Integration

    def _advance(self, stop, current, pulse):
        """Run with a constant current from self.t to stop, or to the next feedback edge
        if that comes first. Returns True if it stopped at a feedback edge."""
        span = stop - self.t
        if span <= 0:
            return False
        curve = self.curves[self.band]
        if self.preset:
            level = self.preset_level
            steady = abs(self.vc1 - level) < PRESET_SETTLED_V and abs(self.vctrl - level) < PRESET_SETTLED_V
        else:
            steady = current == 0.0 and abs(self.difference_v) < 1e-12

        # Filter in closed form
        if self.pd:
            phase_end = self.phase
        elif steady:
            frequency = float(curve(self.vctrl))
            phase_end = self.phase + frequency * span
        else:
            points = max(2, int(math.ceil(span / GRID_S)) + 1)
            offsets = np.linspace(0.0, span, points)
            mean, difference = self._trajectory(offsets, current)
            frequency = curve(control_voltage(mean, difference, self.p.c1_f, self.p.c2_f))
            phases = self.phase + np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1])
                                                                    * np.diff(offsets))))
            phase_end = phases[-1]

        # Stop early at a feedback edge
        edge = phase_end >= self.fb_next
        if edge:
            if steady:
                span = (self.fb_next - self.phase) / frequency
            else:
                k = int(np.searchsorted(phases, self.fb_next))
                fraction = (self.fb_next - phases[k - 1]) / (phases[k] - phases[k - 1])
                span = offsets[k - 1] + fraction * (offsets[k] - offsets[k - 1])
            phase_end = self.fb_next

        # Update the filter, the range detector and the phase
        if self.preset:
            mean, difference = self._trajectory(span, 0.0)
            self.mean_v, self.difference_v = float(mean), float(difference)
        else:
            self.mean_v, self.difference_v = filter_step(self.mean_v, self.difference_v, current, span,
                                                         self.p.r1_ohm, self.p.c1_f, self.p.c2_f)
        level = 1.0 if pulse else 0.0
        self.range_v = level + (self.range_v - level) * math.exp(-span / self.p.range_tau_s)
        self.phase = phase_end
        self.t += span
        return edge

    def _run(self, stop, edges):
        while self.t < stop:
            if self.preset:
                self._hold_range()
            current = self._current(self.t)
            until = min(stop, self._next_event(self.t))
            pulse = any(self.sequential) and not self.preset
            if self._advance(until, current, pulse):
                self._feedback_edge()
                edges.append(self.t)
                continue

            # Clear the flops at the end of the reset pulse
            if self.reset_at is not None and self.t >= self.reset_at:
                self.up = self.dn = False
                self.reset_at = None
            if self.divided_reset_at is not None and self.t >= self.divided_reset_at:
                self._clear_divided()
        if self.preset:
            self._hold_range()

    def _feedback_edge(self):
        self.fb_count += 1
        self.fb_previous = self.fb_next
        self.fb_next += self.divide
        self.last_fb = self.t
        if not self.dn:
            self.dn, self.dn_since = True, self.t
        if self.up and self.reset_at is None:
            self.reset_at = self.t + self.p.reset_delay_s

        # Every fourth edge reaches the divided detector
        self.fb_left -= 1
        if self.fb_left == 0:
            self.fb_left = 4
            if self.acq4:
                self.divided_dn = True
                if self.divided_up and self.divided_reset_at is None:
                    self.divided_reset_at = self.t + self.p.reset_delay_s

    def _reference_edge(self):
        if not self.up:
            self.up, self.up_since = True, self.t
        if self.dn and self.reset_at is None:
            self.reset_at = self.t + self.p.reset_delay_s

        # Every fourth edge reaches the divided detector
        self.ref_left -= 1
        if self.ref_left == 0:
            self.ref_left = 4
            if self.acq4:
                self.divided_up = True
                if self.divided_dn and self.divided_reset_at is None:
                    self.divided_reset_at = self.t + self.p.reset_delay_s

    # Stepping

    @property
    def fb4_phase(self):
        fraction = (self.phase - self.fb_previous) / (self.fb_next - self.fb_previous)
        return (self.fb_count + min(max(fraction, 0.0), 1.0)) / 4

    def step(self):
        """Run to the next reference edge, take it, and run one period past it."""
        start_time, start_phase = self.t, self.phase
        edges = []
        before = self.last_fb

        # Reach the reference edge, which a phase step may have moved
        reference = max(self.next_ref, self.t)
        self._run(reference, edges)
        if edges:
            before = edges[-1]
        self._reference_edge()

        # One period past it
        stop = reference + self.period
        count = len(edges)
        self._run(stop, edges)
        after = edges[count] if len(edges) > count else math.inf
        self.next_ref = stop

        # Hand over between pumps once a cycle
        if self.acq4:
            enter, leave = self.p.range_enter_duty_acq4, self.p.range_leave_duty_acq4
        else:
            enter, leave = self.p.range_enter_duty, self.p.range_leave_duty
        if self.preset:
            self.lc = False
        elif self.lc and self.range_v > leave:
            self.lc = False
        elif not self.lc and self.range_v < enter:
            self.lc = True

        nearest = before if reference - before <= after - reference else after
        error = reference - nearest if math.isfinite(nearest) else math.nan
        duration = self.t - start_time
        return Cycle(time_s=reference, vctrl_v=self.vctrl, vc1_v=self.vc1,
                     fvco_hz=(self.phase - start_phase) / duration if duration > 0 else 0.0,
                     phase_error_s=error, lc=self.lc, fb_edges=len(edges),
                     fb4_phase=self.fb4_phase, range_v=self.range_v, fb_times_s=edges)
