"""Ring impulse sensitivity"""

import math
from dataclasses import dataclass

import numpy as np

from sukvane import measure, ring_netlist, spice, vco_curve

KICKS = 20
KICK_NODE = "p1"
KICK_CHARGE = 0.25e-15
KICK_RISE = 2e-12
KICK_FLAT = 6e-12
SPACING = 3
SETTLE = 1.0
START = 12e-9
STEPS_PER_CYCLE = 200
LINEARITY_TOLERANCE = 0.15
RING_NODES = ("p1", "n1", "p4", "n4")


class IsfError(ValueError):
    pass


def saved_nodes():
    """Ring nodes that the stage deck needs, and every bias node of the ring."""
    return (*RING_NODES, *ring_netlist.bias_nodes())


@dataclass
class Isf:
    """Lasting phase shift per unit charge into one ring node, over one cycle.

    phase is the cycle fraction of each kick after the node's rising zero crossing, and
    sensitivity the lasting phase shift per charge in rad/C, positive for an advance. With
    Hajimiri's definition, sensitivity equals gamma / q_max, so the phase noise below needs no
    q_max. q_max_c is kept for the normalised ISF, from the node's charge swing. doubled_error is
    how far the doubled kick's shift per charge lies from the single kicks', as a fraction of
    their largest."""

    phase: np.ndarray
    sensitivity: np.ndarray
    period_s: float
    q_max_c: float
    doubled_error: float

    def gamma_dc_rms(self, count=256):
        """Mean and rms of the normalised ISF over the cycle, from its interpolated grid."""
        _, value = self.on_grid(count)
        gamma = value * self.q_max_c
        return float(np.mean(gamma)), float(np.sqrt(np.mean(gamma ** 2)))

    def on_grid(self, count):
        """Sensitivity at count evenly spaced cycle fractions, interpolated around the cycle."""
        order = np.argsort(self.phase)
        phase, value = self.phase[order], self.sensitivity[order]
        grid = np.arange(count) / count
        return grid, np.interp(grid, phase, value, period=1.0)


def kick_times(period_s, count=KICKS, spacing=SPACING, start=START):
    """Kick start times, each SPACING cycles and 1/count of a cycle after the one before."""
    return np.array([start + index * (spacing + 1 / count) * period_s for index in range(count)])


def kick_source(times, charges, node=KICK_NODE):
    """PWL current source that puts each charge into node as a short trapezoid."""
    pairs = [(0.0, 0.0)]
    for start, charge in zip(times, charges):
        level = charge / (KICK_FLAT + KICK_RISE)
        pairs += [(start, 0.0), (start + KICK_RISE, level), (start + KICK_RISE + KICK_FLAT, level),
                  (start + 2 * KICK_RISE + KICK_FLAT, 0.0)]
    text = " ".join(f"{t:.6e} {i:.6e}" for t, i in pairs)
    return f"ikick 0 {node} pwl({text})"


def deck(includes, vdd, band, vctrl, period_s, temp=None):
    """Oscillator deck at a fixed vctrl with KICKS kicks and one doubled kick into KICK_NODE."""
    times = list(kick_times(period_s, KICKS + 1))
    charges = [KICK_CHARGE] * KICKS + [2 * KICK_CHARGE]
    stop = times[-1] + SPACING * period_s
    bits = [(band >> bit) & 1 for bit in range(vco_curve.BAND_BITS)]
    lines = vco_curve.oscillator_lines(includes, vdd, f"Ring impulse sensitivity, band {band}", temp,
                                       f"{vctrl:.4f}", [value * vdd for value in bits], vco_curve.SMALL_KICK)

    # Trap at STEPS_PER_CYCLE steps a cycle, with the kicks as breakpoints
    step = period_s / STEPS_PER_CYCLE
    saved = " ".join(f"v({node})" for node in saved_nodes())
    lines += [kick_source(times, charges), f".save {saved}", ".control",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              f"wrdata isf.txt {saved}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", np.array(times), np.array(charges)


def edges(time, p_value, n_value):
    """Zero crossings of p minus n, as (every crossing in order, whether each is a fall, the rising ones)."""
    difference = np.asarray(p_value) - np.asarray(n_value)
    rise = measure.crossings(time, difference, 0.0, "rise")
    fall = measure.crossings(time, difference, 0.0, "fall")
    both = np.concatenate([rise, fall])
    order = np.argsort(both)
    falling = np.concatenate([np.zeros(rise.size), np.ones(fall.size)])[order]
    return both[order], falling, rise


def lasting_shift(crossings, falling, kick, period_s, settle=SETTLE, span=SPACING):
    """Edge delay in seconds that a kick at time kick leaves, from fits either side.

    The crossings in the span before the kick and those after settle cycles are fitted with one
    shared half period, an offset each side and an offset of the falling crossings, since the
    two halves of a cycle need not be equal. The delay is the jump in offset."""
    before = (crossings > kick - (span - settle) * period_s) & (crossings < kick - 0.1 * period_s)
    after = (crossings > kick + settle * period_s) & (crossings < kick + span * period_s - 0.1 * period_s)
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
        raise IsfError(f"too few crossings around the kick at {kick * 1e9:.3f} ns")

    # Count half periods from the first crossing used
    used = before | after
    times = crossings[used]
    count = np.round((times - times[0]) / (period_s / 2))
    side = after[used].astype(float)
    matrix = np.column_stack([count, 1 - side, side, falling[used]])
    solution, *_ = np.linalg.lstsq(matrix, times, rcond=None)
    residual = times - matrix @ solution
    if np.max(np.abs(residual)) > 0.01 * period_s:
        raise IsfError(f"the crossings around the kick at {kick * 1e9:.3f} ns do not lie on a line")
    return solution[2] - solution[1]


def measure_isf(time, p_value, n_value, times, charges):
    """Isf from a kicked transient. The last kick is the doubled one, and checks linearity."""
    time = np.asarray(time, dtype=float)
    if time.size < 100:
        raise IsfError("the kicked transient holds too few points")
    crossings, falling, rising = edges(time, p_value, n_value)
    settled = rising[rising < times[0] - 0.1e-9]
    if settled.size < 4:
        raise IsfError("the ring did not run before the first kick")
    period = float(np.median(np.diff(settled[-4:])))

    # Cycle fraction and lasting shift of each kick
    phase, sensitivity = [], []
    for kick, charge in zip(times, charges):
        centre = kick + KICK_RISE + KICK_FLAT / 2
        earlier = rising[rising <= centre]
        if earlier.size == 0:
            raise IsfError(f"no rising crossing before the kick at {kick * 1e9:.3f} ns")
        phase.append(((centre - earlier[-1]) / period) % 1.0)
        delay = lasting_shift(crossings, falling, centre, period)
        sensitivity.append(-2 * math.pi * delay / period / charge)
    phase, sensitivity = np.array(phase), np.array(sensitivity)

    # Doubled kick against the single kicks at its phase
    # The doubled kick can land where the ISF is small, so its error is judged against the
    # largest single shift rather than against the shift at its own phase.
    order = np.argsort(phase[:-1])
    single = np.interp(phase[-1], phase[:-1][order], sensitivity[:-1][order], period=1.0)
    error = abs(sensitivity[-1] - single) / np.max(np.abs(sensitivity[:-1]))
    if error > LINEARITY_TOLERANCE:
        raise IsfError(f"the doubled kick's shift per charge is off the single kicks' by {error:.0%} of their "
                       f"largest, more than {LINEARITY_TOLERANCE:.0%}")

    # Charge swing of the node for the normalised ISF
    q_max = node_charge_swing(time, p_value, times[:-1], charges[:-1], period)
    return Isf(phase[:-1], sensitivity[:-1], period, q_max, float(error))


def node_charge_swing(time, p_value, times, charges, period):
    """Node capacitance times half its peak-to-peak swing, the capacitance from each kick's
    voltage step against the same point one period earlier."""
    p_value = np.asarray(p_value, dtype=float)
    steps = []
    for kick, charge in zip(times, charges):
        end = kick + 2 * KICK_RISE + KICK_FLAT
        now = np.interp(end, time, p_value) - np.interp(kick, time, p_value)
        before = np.interp(end - period, time, p_value) - np.interp(kick - period, time, p_value)
        steps.append(now - before)
    steps = np.array(steps)
    if np.median(steps) <= 0:
        raise IsfError("the kicks did not raise the node")
    capacitance = float(np.median(np.array(charges) / steps))
    quiet = (time > times[0] - 4 * period) & (time < times[0])
    swing = float(np.ptp(p_value[quiet])) / 2
    return capacitance * swing


def run(folder, includes, vdd, band, vctrl, frequency_hz, temp=None):
    """Run the kicked transient and return its Isf and the saved waveform."""
    text, times, charges = deck(includes, vdd, band, vctrl, 1 / frequency_hz, temp)
    spice.run(text, folder, "isf")
    data = spice.read_wrdata(folder / "isf.txt")
    for name in ("time", *(f"v({node})" for node in saved_nodes())):
        if name not in data:
            raise IsfError(f"the kicked transient did not write {name}")
    return measure_isf(data["time"], data["v(p1)"], data["v(n1)"], times, charges), data
