"""Ring bias sensitivities and noise shares"""

import math
import re
from dataclasses import dataclass

import numpy as np

from sukvane import measure, noise_decks, ring_netlist, spice, vco_curve

OFFSET_V = 5e-3
STEP_RISE = 20e-12
START = 12e-9
WINDOW_PERIODS = 10

# Settling after each step
# The extracted ring at tt took about four periods to reach its new frequency after a vbn step
# (band 12, 800 MHz), so five periods are skipped on each side of a step.
SETTLE_PERIODS = 5
MIN_PERIODS = 7
STEPS_PER_CYCLE = 50
OFFSET_TOLERANCE = 0.2
SUM_TOLERANCE = 0.03
SHARE_COVER = 0.99
EXPECTED_SIGN = {"vbf": 1, "vbn": 1, "vbp": -1}
TOTAL = "onoise_spectrum"
DEVICE = re.compile(r"^onoise[._]([a-z])\.(\S+)$", re.IGNORECASE)


class BiasError(ValueError):
    pass


@dataclass(frozen=True)
class StepPlan:
    """One transient that offsets each bias node at the ring in turn.

    Every node has a baseline window, settle periods after its step, an offset window, and
    settle periods after the step back. The window after the last step back is the last
    baseline. Windows and settling are counted in periods of the expected frequency."""

    nodes: tuple
    period_s: float
    offset_v: float = OFFSET_V
    start_s: float = START

    @property
    def window(self):
        return WINDOW_PERIODS * self.period_s

    @property
    def settle(self):
        return SETTLE_PERIODS * self.period_s

    def baselines(self):
        cycle = 2 * (self.window + self.settle)
        return [(self.start_s + index * cycle, self.start_s + index * cycle + self.window)
                for index in range(len(self.nodes) + 1)]

    def steps(self):
        """(on, off) time of each node's offset."""
        return [(end, end + self.settle + self.window) for _, end in self.baselines()[:-1]]

    def offsets(self):
        return [(on + self.settle, off) for on, off in self.steps()]

    @property
    def stop(self):
        return self.baselines()[-1][1]


@dataclass
class Sensitivity:
    gains: dict
    frequency_hz: float
    offsets_v: dict


def step_source(name, plus, minus, on, off, offset_v):
    """Series source whose plus side sits offset_v above its minus side from on to off."""
    pairs = [(0.0, 0.0), (on, 0.0), (on + STEP_RISE, offset_v), (off, offset_v), (off + STEP_RISE, 0.0)]
    text = " ".join(f"{t:.6e} {v:.6g}" for t, v in pairs)
    return f"{name} {plus} {minus} pwl({text})"


def split_ring_bias(lines, plan, text=None):
    """Deck lines with the ring's side of each bias net on its own node behind a stepping source.

    Returns the new lines, the sources and the ring-side voltage of each node, in plan order."""
    lines = list(lines)
    index = ring_netlist.instance_index(lines)
    names = ring_netlist.ports(text)
    words = lines[index].split()
    nets = ring_netlist.instance_nets(lines[index], text)
    sources, saved = [], []
    for node, (on, off) in zip(plan.nodes, plan.steps()):
        ring_side = f"{nets[node]}_ring"
        words[names.index(node) + 1] = ring_side
        sources.append(step_source(f"vstep_{node}", ring_side, nets[node], on, off, plan.offset_v))
        saved.append(f"v({ring_side})")
    lines[index] = " ".join(words)
    return lines, sources, saved


def step_deck(includes, vdd, band, vctrl, plan, temp=None):
    """Oscillator deck at a held vctrl with each ring bias net fed through a stepping source, and
    the written column of each node's ring side."""
    bits = [(band >> bit) & 1 for bit in range(vco_curve.BAND_BITS)]
    lines = vco_curve.oscillator_lines(includes, vdd, f"Ring bias sensitivities, band {band}", temp,
                                       f"{vctrl:.4f}", [value * vdd for value in bits], vco_curve.SMALL_KICK)
    lines = [line for line in noise_decks.held_control(lines) if not line.startswith(".save")]
    lines, sources, columns = split_ring_bias(lines, plan)

    # Run trap with a fixed step limit and write the ring's first stage and its bias nodes
    step = plan.period_s / STEPS_PER_CYCLE
    saved = " ".join(["v(p1)", "v(n1)", *columns])
    lines += [*sources, f".save {saved}", ".control",
              f"tran {step:.4e} {plan.stop + plan.period_s:.4e} 0 {step:.4e}",
              f"wrdata bias_steps.txt {saved}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", dict(zip(plan.nodes, columns))


def window_frequency(edges, low, high, label):
    """Frequency over the whole periods between the first and last rising edge inside a window."""
    inside = edges[(edges >= low) & (edges <= high)]
    if inside.size - 1 < MIN_PERIODS:
        raise BiasError(f"{label} holds {max(inside.size - 1, 0)} whole periods, {MIN_PERIODS} needed")
    return (inside.size - 1) / (inside[-1] - inside[0]), inside[0], inside[-1]


def mean_between(time, value, low, high):
    """Time average of a waveform from low to high, linear between samples."""
    grid = np.concatenate([[low], time[(time > low) & (time < high)], [high]])
    level = np.interp(grid, time, value)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (high - low))


def read_sensitivities(time, difference, nodes_at_ring, plan):
    """Frequency gain of each bias node in Hz/V from the stepped transient.

    difference is v(p1) - v(n1), and nodes_at_ring maps each node to its ring-side waveform.
    Each node's frequency change is taken against the mean of the baselines either side of
    its offset, which removes a linear drift. The gain divides it by the node's own measured
    change over the same periods."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] < plan.stop:
        raise BiasError("the stepped transient ends before its last baseline")
    edges = measure.crossings(time, difference, 0.0, "rise")
    baselines = []
    for count, (low, high) in enumerate(plan.baselines()):
        frequency, first, last = window_frequency(edges, low, high, f"baseline {count}")
        levels = {node: mean_between(time, nodes_at_ring[node], first, last) for node in plan.nodes}
        baselines.append((frequency, levels))

    # Compare each offset window with the baselines either side
    gains, offsets = {}, {}
    for count, (node, (low, high)) in enumerate(zip(plan.nodes, plan.offsets())):
        frequency, first, last = window_frequency(edges, low, high, f"the {node} offset")
        before, after = baselines[count], baselines[count + 1]
        change = mean_between(time, nodes_at_ring[node], first, last) - (before[1][node] + after[1][node]) / 2
        if abs(change - plan.offset_v) > OFFSET_TOLERANCE * plan.offset_v:
            raise BiasError(f"{node} moved by {change * 1e3:.2f} mV at the ring, not {plan.offset_v * 1e3:.2f} mV")
        gains[node] = (frequency - (before[0] + after[0]) / 2) / change
        offsets[node] = change
    return Sensitivity(gains, float(np.mean([value[0] for value in baselines])), offsets)


def check_signs(gains):
    """Raise unless every gain has the sign that its node must give."""
    for node, gain in gains.items():
        if node not in EXPECTED_SIGN:
            raise BiasError(f"no expected sign for {node}")
        if not math.isfinite(gain) or gain * EXPECTED_SIGN[node] <= 0:
            direction = "raise" if EXPECTED_SIGN[node] > 0 else "lower"
            raise BiasError(f"{node} gives {gain:.3g} Hz/V, but must {direction} the frequency")


def measure_sensitivities(folder, includes, vdd, band, vctrl, carrier_hz, temp=None):
    """Run the stepped transient at a lock point and return its checked Sensitivity."""
    plan = StepPlan(tuple(ring_netlist.bias_nodes()), 1 / carrier_hz)
    text, columns = step_deck(includes, vdd, band, vctrl, plan, temp)
    log = spice.run(text, folder, "bias_steps")
    if temp is not None:
        vco_curve.check_temperature(log, temp, 1)
    data = spice.read_wrdata(folder / "bias_steps.txt")
    for name in ("time", "v(p1)", "v(n1)", *columns.values()):
        if name not in data:
            raise BiasError(f"the stepped transient did not write {name}")
    result = read_sensitivities(data["time"], data["v(p1)"] - data["v(n1)"],
                                {node: data[column] for node, column in columns.items()}, plan)
    check_signs(result.gains)
    return result


def device_name(kind, path):
    """Instance path of the kit device that a noise column belongs to.

    A MOSFET's column ends in its model, and a kit resistor's in its resistor inside the
    cell's own wrapper instance x0, so both drop those levels."""
    parts = path.split(".")
    if len(parts) < 2:
        raise BiasError(f"noise column of '{path}' has no instance path")
    parts = parts[:-1]
    if kind.lower() == "r" and len(parts) > 1 and parts[-1] == "x0":
        parts = parts[:-1]
    return ".".join(parts)


def device_totals(table):
    """{device: PSD} of every device's total noise at the output, squared from per root hertz.

    A column that extends another one by a dot or an underscore is one of its parts
    (.1overf, _thermal and so on) and is left out. A noise column that names no device fails."""
    names = [name for name in table if name.lower().startswith("onoise") and name != TOTAL]
    if not names:
        raise BiasError("the device table holds no device noise")
    known = set(names)
    totals = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter in "._"]
        if any(name[:index] in known for index in cuts):
            continue
        match = DEVICE.match(name)
        if match is None:
            raise BiasError(f"the device table holds an unreadable column '{name}'")
        device = device_name(match.group(1), match.group(2))
        totals[device] = totals.get(device, 0.0) + table[name] ** 2
    return totals


def read_table(path):
    """Frequencies, total output PSD and device totals of a written device table."""
    table = spice.read_wrdata(path)
    if "frequency" not in table or TOTAL not in table:
        raise BiasError(f"{path} holds no frequency or {TOTAL}")
    frequency = table["frequency"]
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise BiasError(f"{path} holds no rising frequency sweep")
    return frequency, table[TOTAL] ** 2, device_totals(table)


def device_shares(frequency, total, devices, at_hz, cover=SHARE_COVER):
    """Largest device shares of the output noise power at at_hz, down to cover of the total.

    The devices' sum must match the output total within SUM_TOLERANCE at every frequency
    where the total is not zero."""
    total = np.asarray(total, dtype=float)
    summed = np.sum(np.array(list(devices.values())), axis=0)
    live = total > 0
    if not np.any(live):
        raise BiasError("the output noise is zero at every frequency")
    error = np.max(np.abs(summed[live] / total[live] - 1))
    if error > SUM_TOLERANCE:
        raise BiasError(f"the device totals miss the output total by {error:.1%}, more than {SUM_TOLERANCE:.0%}")
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise BiasError(f"the device table does not reach {at_hz:g} Hz")

    # Rank the devices at the offset, log-interpolated between sweep points
    def level(psd):
        return float(np.exp(np.interp(math.log(at_hz), np.log(frequency), np.log(np.maximum(psd, 1e-300)))))

    reference = level(total)
    ranked = sorted(((level(psd) / reference, name) for name, psd in devices.items()), reverse=True)
    shares, covered = [], 0.0
    for share, name in ranked:
        shares.append((name, share))
        covered += share
        if covered >= cover:
            break
    return shares


def format_gain(value):
    """A gain such as 2.12e9, without the exponent's plus sign and leading zero."""
    mantissa, exponent = f"{value:.2e}".split("e")
    return f"{mantissa}e{int(exponent)}"
