"""Phase converter and divider edge noise"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import phase_noise as pn
from sukvane import isf, measure, noise_decks, ring_netlist, spice, vco_curve

ROOT = Path(__file__).resolve().parents[1]
CONVERTER = ROOT / "circuits" / "phase_buf.spice"
DIVIDER = ROOT / "circuits" / "div678.spice"
SUPPLIES = ("vdd", "vss", "0")
EDGES = ("rise", "fall")
STEPS_PER_CYCLE = 200
LINEARITY_TOLERANCE = 0.15

# Converter kicks
# Every converter of the oscillator deck carries the same 80 fF and sees the same ring waveform,
# one eighth of a cycle apart from stage to stage, so each kicked converter stands for the one
# that drives ph0. At ff and -40 C a doubled 1 fC kick read 16 to 19% off the single ones, and a
# doubled 2 fC kick 91%, so the kicks are 0.5 fC, where the doubled kick reads 7.5% off.
CONVERTER_CHARGE = 0.5e-15
CONVERTER_PHASES = 6
SLOT_CYCLES = 3
SETTLE = 12e-9
QUIET_CYCLES = 4
TRAILING_CYCLES = 2
DRIFT_KNOTS = 5e-9
DOUBLED_NODES = ("ap", "bp", "fp")
NOISE_COPY = "ph0"
NOISE_POINTS = 8


# Divider kicks
# The rising edge of fb is the output flop's floating output s3 pulled down through o3 once the
# clock rises, and the driver after it. The other flops and the output flop's input gate settle a
# whole clock phase before the edge, and y3, the gate of the pull-down, carried 0.04% of the
# edge's noise at tt.
DIVIDER_NODES = ("o3", "s3", "out")
DIVIDER_CHARGE = 0.5e-15
DIVIDER_RATIO = 8
# A kit clkbuf_8 gives the divider about the edges of the ninth converter, which clock_edges
# reads in the oscillator deck
DIVIDER_CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_8"
DIVIDER_DOUBLED = (("s3", 3),)
CLOCK_EDGE = 100e-12
SETTLE_CYCLES = 4
RESTART = 0.7
# Kick instants before the clock edge that ends the count, as fractions of the clock period,
# and after it, as fractions of the delay from that clock edge to fb
DIVIDER_EARLY = (-0.35, -0.04)
DIVIDER_LATE = (0.2, 0.5, 0.8)
DIVIDER_WINDOW = 0.5
SOURCES = ("vdd", "vss", "lowsrc", "highsrc", "clocksrc")
CLOCK_CONVERTER = "clk"
# The restarted copies take other time steps than the settled run, which moved fb by 0.7 ps
# at tt, while a wrong start state misses the edge by a clock period or more
RESTART_TOLERANCE = 2e-12


class EdgeNoiseError(RuntimeError):
    pass


@dataclass
class Sensitivity:
    """Edge shift per unit charge into one node, in s/C, positive for a later edge.

    instant holds each kick's time in seconds, after the converter input's rising crossing or
    after the divider's clock edge. shift holds one row a kick and one column for each following
    edge of the same kind (m = 0, 1, ...), and tail_ratio continues the last column as a
    geometric series over the later edges. weight is the time that each kick stands for in the
    integral over instants."""

    node: str
    instant: np.ndarray
    weight: np.ndarray
    shift: np.ndarray
    tail_ratio: float


@dataclass
class BlockNoise:
    """Edge-time noise of one block at the offsets, one-sided in s^2/Hz."""

    name: str
    edge: str
    frequency: np.ndarray
    edge_rate_hz: float
    white: np.ndarray
    flicker: np.ndarray
    node_share: dict
    rms_s: float
    integrated_s: float
    doubled_error: float

    @property
    def total(self):
        return self.white + self.flicker


# Netlist text

def subcircuit(path, name):
    """(ports, device lines) of a subcircuit, with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise EdgeNoiseError(f"{path} is missing")
    ports, devices, inside = None, [], False
    for text in ring_netlist.logical_lines(path.read_text()):
        words = text.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            return ports, devices
        elif inside:
            devices.append(text)
    raise EdgeNoiseError(f"{path} holds no complete subcircuit {name}")


def device_nodes(line):
    """Nodes of one device line, the words before the first parameter less the model name."""
    words = line.split()
    head = []
    for word in words[1:]:
        if "=" in word:
            break
        head.append(word)
    if words[0][0].lower() in "rcl":
        return head[:2]
    if len(head) < 2:
        raise EdgeNoiseError(f"no nodes in '{line}'")
    return head[:-1]


def internal_nodes(path, name):
    """Nodes of a subcircuit that are no port, in the order they first appear."""
    ports, devices = subcircuit(path, name)
    found = []
    for line in devices:
        for node in device_nodes(line):
            if node not in ports and node not in found and node not in SUPPLIES:
                found.append(node)
    if not found:
        raise EdgeNoiseError(f"{name} has no internal node")
    return found


def renamed_device(line, suffix, mapping):
    """A device line with its instance name given suffix and its nodes mapped."""
    words = line.split()
    count = len(device_nodes(line))
    words[0] += suffix
    for index in range(1, 1 + count):
        words[index] = mapping.get(words[index], words[index])
    return " ".join(words)


# Kicks and edge reading

def kick_pairs(times, charges):
    """PWL pairs of a current that puts each charge into a node as a short trapezoid."""
    pairs = [(0.0, 0.0)]
    for start, charge in sorted(zip(times, charges)):
        level = charge / (isf.KICK_FLAT + isf.KICK_RISE)
        pairs += [(start, 0.0), (start + isf.KICK_RISE, level), (start + isf.KICK_RISE + isf.KICK_FLAT, level),
                  (start + 2 * isf.KICK_RISE + isf.KICK_FLAT, 0.0)]
    return pairs


def kick_line(name, node, times, charges):
    """Current source line from ground into node with one trapezoid a kick."""
    text = " ".join(f"{t:.6e} {i:.6e}" for t, i in kick_pairs(times, charges))
    return f"{name} 0 {node} pwl({text})"


def kick_centre(start):
    return start + isf.KICK_RISE + isf.KICK_FLAT / 2


def edge_delays(time, trigger, output, level):
    """Crossing times and delays of the output's edges after the trigger's.

    trigger is the input's differential waveform (its zero crossings start each edge) and output
    the converter's output, which crosses level in the same direction. Returns {edge: (times,
    delays)}."""
    time = np.asarray(time, dtype=float)
    result = {}
    for edge in EDGES:
        start = measure.crossings(time, trigger, 0.0, edge)
        end = measure.crossings(time, output, level, edge)
        if start.size < 2 or end.size < 2:
            raise EdgeNoiseError(f"too few {edge} edges at the input or the output")
        period = float(np.median(np.diff(start)))
        index = np.searchsorted(start, end) - 1
        used = index >= 0
        end, index = end[used], index[used]
        delay = end - start[index]
        if np.any(delay > 0.95 * period):
            raise EdgeNoiseError(f"an output {edge} edge lags its input by more than a period")
        result[edge] = (end, delay)
    return result


def fit_matrix(times, kicks, ratio, knots):
    """Columns of the edge model: each kick's first edge, its geometric tail and the drift.

    A kick moves the first following edge by a and the m-th one after it by b ratio^(m - 1).
    The delay without kicks drifts as a straight line between knots."""
    times = np.asarray(times, dtype=float)
    columns = []
    for kick in kicks:
        after = times > kick
        order = np.cumsum(after) - 1
        columns.append(np.where(after & (order == 0), 1.0, 0.0))
        columns.append(np.where(after & (order >= 1), ratio ** np.maximum(order - 1, 0), 0.0))
    for index in range(knots.size):
        hat = np.zeros(knots.size)
        hat[index] = 1.0
        columns.append(np.interp(times, knots, hat))
    return np.column_stack(columns)


def fit_copy(delays, kicks, ratio, quiet_from, knot_spacing):
    """Least-squares fit of one copy's edge delays: (a, b) of every kick for each edge kind,
    and the sum of squared misfits.

    delays maps each edge kind to (times, delays). kicks are the kick centres, and only edges
    after quiet_from are fitted, which must leave at least two quiet edges before the first
    kick."""
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise EdgeNoiseError("kicks must be given in rising time order")
    result, misfit = {}, 0.0
    for edge in EDGES:
        times, values = (np.asarray(item, dtype=float) for item in delays[edge])
        used = times > quiet_from
        times, values = times[used], values[used]
        if np.count_nonzero(times < kicks[0]) < 2:
            raise EdgeNoiseError(f"fewer than two quiet {edge} edges before the first kick")
        if np.count_nonzero(times > kicks[-1]) < 2:
            raise EdgeNoiseError(f"fewer than two {edge} edges after the last kick")
        count = max(2, int(math.ceil((times[-1] - times[0]) / knot_spacing)) + 1)
        knots = np.linspace(times[0], times[-1], count)
        matrix = fit_matrix(times, kicks, ratio, knots)
        solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        misfit += float(np.sum((values - matrix @ solution) ** 2))
        result[edge] = solution[:2 * kicks.size].reshape(kicks.size, 2)
    return result, misfit


def fit_copies(copies, ratios=np.arange(0.0, 0.91, 0.01), quiet_from=0.0, knot_spacing=5e-9):
    """Tail ratio that fits every copy best, each copy's fit at it and the rms misfit in seconds.

    copies maps a name to (delays, kick centres). The ratio is the grid value of least total
    misfit, and a ratio at the top of the grid fails, since the kicks' tails then outlast the
    slots and the fit cannot tell them from the next kick's shifts."""
    best = None
    for ratio in ratios:
        total, count = 0.0, 0
        fits = {}
        for name, (delays, kicks) in copies.items():
            fits[name], misfit = fit_copy(delays, kicks, ratio, quiet_from, knot_spacing)
            total += misfit
        if best is None or total < best[0]:
            best = (total, float(ratio), fits)
    if best[1] >= ratios[-1]:
        raise EdgeNoiseError(f"the kicks' tails fit best at the largest ratio tried, {best[1]:.2f}")
    edges = sum(np.count_nonzero(np.asarray(delays[edge][0]) > quiet_from)
                for delays, _ in copies.values() for edge in EDGES)
    return best[1], best[2], math.sqrt(best[0] / edges)


def cell_widths(instant, span=None, bounds=None):
    """Time that each instant stands for: half the way to each neighbour.

    With span, the instants lie on a circle of that length. Otherwise the end cells reach out
    to bounds (low, high), or as far outwards as inwards without them."""
    instant = np.asarray(instant, dtype=float)
    if instant.size < 2:
        raise EdgeNoiseError("at least two instants are needed")
    order = np.argsort(instant)
    ordered = instant[order]
    if np.any(np.diff(ordered) <= 0):
        raise EdgeNoiseError("two instants coincide")
    if span is not None:
        if ordered[-1] - ordered[0] >= span:
            raise EdgeNoiseError("the instants do not fit in one span")
        gaps = np.diff(np.concatenate([ordered, [ordered[0] + span]]))
        widths = (gaps + np.roll(gaps, 1)) / 2
    else:
        gaps = np.diff(ordered)
        if bounds is None:
            low, high = ordered[0] - gaps[0] / 2, ordered[-1] + gaps[-1] / 2
        else:
            low, high = bounds
        if not low <= ordered[0] or not ordered[-1] <= high:
            raise EdgeNoiseError("an instant lies outside its bounds")
        edges = np.concatenate([[low], (ordered[:-1] + ordered[1:]) / 2, [high]])
        widths = np.diff(edges)
    result = np.empty_like(widths)
    result[order] = widths
    return result


# Edge-time PSD

def edge_time_psd(sensitivity, weight, white, flicker, frequency, edge_period_s, ratio=0.0):
    """One-sided edge-time PSDs (s^2/Hz) of one node's noise, white and flicker parts.

    sensitivity has one row an instant and one column for each following edge of the same kind
    (s/C), weight the seconds that each instant stands for, white the one-sided white noise
    current PSD (A^2/Hz) at each instant, and flicker its low-frequency rest, one row an instant
    and one column an offset. The edges come every edge_period_s, and ratio continues the last
    column geometrically. With H(x, f) = sum_m h(x, m) exp(-j 2 pi f m T):

        S_white(f) = T * sum_x w(x) S_w(x) |H(x, f)|^2
        S_flicker(f) = |sum_x w(x) sqrt(S_fl(x, f)) H(x, f)|^2

    The white part counts noise at every frequency that folds onto the edge rate, and the
    flicker part is a current slow against the edges. Both are one-sided like the phase PSDs
    of model/phase_noise.py: the edge-time variance is their integral from 0 to half the edge
    rate, and (2 pi f_carrier)^2 S is the phase PSD there."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    if sensitivity.ndim == 1:
        sensitivity = sensitivity[:, None]
    weight = np.asarray(weight, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    points = sensitivity.shape[0]
    if sensitivity.ndim != 2 or weight.shape != (points,) or white.shape != (points,):
        raise EdgeNoiseError("the sensitivity, weights and white noise need one value an instant")
    if frequency.ndim != 1 or frequency.size < 1 or np.any(frequency <= 0):
        raise EdgeNoiseError("the offsets must be positive")
    if flicker.shape != (points, frequency.size):
        raise EdgeNoiseError("the flicker noise needs one row an instant and one column an offset")
    if np.any(weight < 0) or np.any(white < 0) or np.any(flicker < 0):
        raise EdgeNoiseError("weights and noise PSDs must not be negative")
    for name, value in (("sensitivity", sensitivity), ("white noise", white), ("flicker noise", flicker)):
        if not np.all(np.isfinite(value)):
            raise EdgeNoiseError(f"the {name} is not finite")
    if not edge_period_s > 0 or not 0 <= ratio < 1:
        raise EdgeNoiseError("the edge period must be positive and the tail ratio in [0, 1)")

    # Sum each instant's shifts over the following edges at each offset
    theta = 2 * math.pi * frequency * edge_period_s
    count = sensitivity.shape[1]
    rotation = np.exp(-1j * np.outer(np.arange(count), theta))
    response = sensitivity @ rotation
    if ratio > 0:
        step = ratio * np.exp(-1j * theta)
        response += sensitivity[:, -1:] * (rotation[-1] * step / (1 - step))[None, :]

    white_psd = edge_period_s * np.sum((weight * white)[:, None] * np.abs(response) ** 2, axis=0)
    flicker_psd = np.abs(np.sum(weight[:, None] * np.sqrt(flicker) * response, axis=0)) ** 2
    return white_psd, flicker_psd


def per_edge_rms(sensitivity, weight, white, edge_period_s, ratio=0.0, points=512):
    """RMS edge-time jitter (s) of the white part, its PSD integrated up to half the edge rate."""
    nyquist = 0.5 / edge_period_s
    grid = (np.arange(points) + 0.5) / points * nyquist
    flicker = np.zeros((np.asarray(weight).size, points))
    psd, _ = edge_time_psd(sensitivity, weight, white, flicker, grid, edge_period_s, ratio)
    return math.sqrt(float(np.sum(psd)) * nyquist / points)


def integrated(frequency, time_psd, carrier_hz, band=pn.BAND):
    """RMS edge-time jitter (s) of a time PSD over band."""
    return pn.integrated_jitter(frequency, pn.time_to_phase(time_psd, carrier_hz), carrier_hz, band)


# Runs at the lock point's temperature

def temperature_lines(temp):
    """A .temp line that runs the corner's models at temp, since a later .temp overrides the
    header's, or none."""
    return [] if temp is None else [f".temp {float(temp):g}"]


def checked_run(deck, folder, name, temp, runs=1):
    """Run a deck and check that every analysis ran at temp."""
    log = spice.run(deck, folder, name)
    if temp is not None:
        vco_curve.check_temperature(log, temp, runs)
    return log


# Frozen copies for .noise

def frozen_deck(includes, vdd, path, name, points, sensed, title, temp=None):
    """Copies of a subcircuit with every node held at each point's voltages, and for each sensed
    node the sum of its holding currents over the copies as one output.

    points holds one {node: voltage} a point, covering every port and internal node but the
    supplies. The copies share no node but the supplies, so a device table of each output splits
    it by copy."""
    ports, devices = subcircuit(path, name)
    nodes = [node for node in ports if node not in SUPPLIES] + internal_nodes(path, name)
    lines = [f"* {title}", includes, *temperature_lines(temp), "", f"vsupply vdd 0 dc {vdd} ac 1", "vground vss 0 0"]
    for index, point in enumerate(points):
        missing = [node for node in nodes if node not in point]
        if missing:
            raise EdgeNoiseError(f"point {index} holds no voltage for {', '.join(missing)}")
        suffix = f"_{index}"
        mapping = {node: f"{node}{suffix}" for node in nodes}
        lines.append("")
        for node in nodes:
            lines.append(f"vhold_{node}{suffix} {node}{suffix} 0 {point[node]:.5f}")
        for node in sensed:
            lines.append(f"hsense_{node}{suffix} sense_{node}{suffix} 0 vhold_{node}{suffix} 1")
        lines += [renamed_device(line, suffix, mapping) for line in devices]
    lines.append("")
    for node in sensed:
        total = "+".join(f"v(sense_{node}_{index})" for index in range(len(points)))
        lines.append(f"bsum_{node} sum_{node} 0 v={total}")
    lines += ["", ".options rshunt=1e12", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, node in enumerate(sensed):
        lines += [f"noise v(sum_{node}) vsupply {noise_decks.SWEEP} 1", f"setplot noise{2 * index + 1}",
                  f"wrdata table_{node}.txt all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def split_table(data, count):
    """(frequency, PSD of each copy) from a device table, summing the squares of the device totals.

    A device's total is the column that its parts extend (name.part or name_part). The totals
    must add up to the output's own spectrum."""
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise EdgeNoiseError("the device table holds no frequency or output spectrum")
    names = [name for name in data if name.startswith(("onoise.", "onoise_"))
             and name != "onoise_spectrum"]
    extended = set()
    for name in names:
        for separator in (".", "_"):
            head, found, _ = name.rpartition(separator)
            if found:
                extended.add(head)
    totals = [name for name in names if name in extended]
    psd = np.zeros((count, data["frequency"].size))
    for name in totals:
        instance = name.split(".")[2] if name.startswith("onoise.m.") else name.split(".")[1]
        base, _, index = instance.rpartition("_")
        if not base or not index.isdigit() or int(index) >= count:
            raise EdgeNoiseError(f"device {instance} of the noise table belongs to no copy")
        psd[int(index)] += data[name] ** 2
    output = data["onoise_spectrum"] ** 2
    if not totals or np.max(np.abs(psd.sum(axis=0) - output) / np.maximum(output, 1e-300)) > 0.01:
        raise EdgeNoiseError("the device totals of the noise table do not add up to its output")
    return data["frequency"], psd


def node_noise(folder, includes, vdd, path, name, points, sensed, carrier_hz, frequency, title, temp=None):
    """White level at the carrier and low-frequency rest at the offsets (A^2/Hz) of the noise
    current into each sensed node at each point, as {node: (white, flicker)}."""
    deck = frozen_deck(includes, vdd, path, name, points, sensed, title, temp)
    checked_run(deck, folder, "frozen_noise", temp, len(sensed))
    result = {}
    for node in sensed:
        sweep, psd = split_table(spice.read_wrdata(Path(folder) / f"table_{node}.txt"), len(points))
        white, flicker = [], []
        for row in psd:
            level = float(np.exp(np.interp(math.log(carrier_hz), np.log(sweep), np.log(np.maximum(row, 1e-300)))))
            white.append(level)
            rest = np.maximum(row - level, 0.0)
            flicker.append(np.exp(np.interp(np.log(frequency), np.log(sweep), np.log(np.maximum(rest, 1e-300)))))
        result[node] = (np.array(white), np.where(np.array(flicker) <= 1e-299, 0.0, np.array(flicker)))
    return result


def combine(name, edge, sensitivities, noise, edge_period_s, carrier_hz, frequency, linearity):
    """BlockNoise of one edge from each node's Sensitivity and {node: (white, flicker)} at the
    same instants."""
    white = np.zeros(frequency.size)
    flicker = np.zeros(frequency.size)
    variance, share = 0.0, {}
    for item in sensitivities:
        node_white, node_flicker = noise[item.node]
        part_white, part_flicker = edge_time_psd(item.shift, item.weight, node_white, node_flicker, frequency,
                                                 edge_period_s, item.tail_ratio)
        white += part_white
        flicker += part_flicker
        variance += per_edge_rms(item.shift, item.weight, node_white, edge_period_s, item.tail_ratio) ** 2
        share[item.node] = integrated(frequency, part_white + part_flicker, carrier_hz) ** 2
    total = integrated(frequency, white + flicker, carrier_hz)
    if total <= 0:
        raise EdgeNoiseError(f"the {name} shows no edge noise")
    share = {node: value / total ** 2 for node, value in share.items()}
    return BlockNoise(name, edge, frequency, 1 / edge_period_s, white, flicker, share, math.sqrt(variance), total,
                      linearity)


def doubled_error(single, doubled, largest):
    """Distance of a doubled kick's shift per charge from its single kick's at the same node and
    instant, over each edge read, as a fraction of the largest shift per charge at that node."""
    single = np.asarray(single, dtype=float).ravel()
    doubled = np.asarray(doubled, dtype=float).ravel()
    if single.size == 0 or single.shape != doubled.shape:
        raise EdgeNoiseError("the doubled kick reads another number of edges than its single kick")
    if not largest > 0 or not np.all(np.isfinite(single)) or not np.all(np.isfinite(doubled)):
        raise EdgeNoiseError("the single kicks moved no edge")
    return float(np.max(np.abs(doubled - single)) / largest)


def check_linearity(errors):
    """Largest doubled-kick error, which must not pass LINEARITY_TOLERANCE."""
    if not errors:
        raise EdgeNoiseError("no doubled kick was read")
    error = max(errors)
    if error > LINEARITY_TOLERANCE:
        raise EdgeNoiseError(f"a doubled kick's shift per charge is off the single kicks' by {error:.0%} of the "
                             f"node's largest, more than {LINEARITY_TOLERANCE:.0%}")
    return error


def noise_at(instant, grid, white, flicker, span=None):
    """White and flicker noise interpolated from the frozen points at grid to each instant."""
    grid = np.asarray(grid, dtype=float)
    order = np.argsort(grid)
    white = np.asarray(white, dtype=float)[order]
    flicker = np.asarray(flicker, dtype=float)[order]
    grid = grid[order]
    value = np.interp(instant, grid, white, period=span)
    rest = np.array([np.interp(instant, grid, column, period=span) for column in flicker.T]).T
    return value, rest.reshape(np.size(instant), flicker.shape[1])


# Converter in the oscillator deck

def converter_copies():
    """Every converter of the oscillator deck as (output, inp, inn), and the one whose nodes
    are saved for the noise decks."""
    copies = list(vco_curve.BUFFERS)
    noise = [entry for entry in copies if entry[0] == NOISE_COPY]
    if len(noise) != 1 or len(copies) < 2:
        raise EdgeNoiseError(f"the oscillator deck has no single {NOISE_COPY} converter")
    return copies, noise[0]


def converter_nodes():
    """Kicked nodes of the converter: every internal node and its output."""
    return internal_nodes(CONVERTER, "phase_buf") + ["out"]


def converter_net(copy, node):
    return copy if node == "out" else f"xbuf_{copy}.{node}"


def input_offset(inp):
    """Cycle fraction by which a ring node's rising crossing trails p1's."""
    stage = int(inp[1:]) - 1
    return (stage / 8 + (0.5 if inp.startswith("n") else 0.0)) % 1.0


def converter_schedule(period_s, nodes, copies, phases=CONVERTER_PHASES):
    """Kicks as (copy, node, start, charge, doubled), one a copy every SLOT_CYCLES cycles.

    Every node is kicked at phases points spread over the cycle of its converter's input. Each
    kick is placed by its copy's input offset, so that a node's points stay spread whichever
    copies they fall on. Each of DOUBLED_NODES is kicked once more with twice the charge, on the
    same copy and at the same phase one slot after its single kick, so that the two see the
    same point of the cycle."""
    queues = [[] for _ in copies]
    wanted = [(node, index) for index in range(phases) for node in nodes]
    for number, (node, index) in enumerate(wanted):
        queues[number % len(copies)].append((node, index / phases, CONVERTER_CHARGE, False))
    for count, node in enumerate(DOUBLED_NODES):
        if node not in nodes:
            raise EdgeNoiseError(f"the converter has no node {node} to kick twice")
        index = (2 * count + 1) * phases // (2 * len(DOUBLED_NODES))
        number = wanted.index((node, index))
        queue = queues[number % len(copies)]
        position = queue.index((node, index / phases, CONVERTER_CHARGE, False))
        queue.insert(position + 1, (node, index / phases, 2 * CONVERTER_CHARGE, True))
    kicks = []
    for copy, queue in zip(copies, queues):
        for slot, (node, phase, charge, doubled) in enumerate(queue):
            fraction = (phase + input_offset(copy[1])) % 1.0
            kicks.append((copy[0], node, SETTLE + (slot * SLOT_CYCLES + fraction) * period_s, charge, doubled))
    return sorted(kicks, key=lambda kick: kick[2])


def converter_deck(includes, vdd, band, vctrl, period_s, kicks, temp=None):
    """Oscillator deck with the kicks, saving the ring, every converter output and the nodes of
    the converter that drives ph0."""
    copies, noise_copy = converter_copies()
    bits = [(band >> bit) & 1 for bit in range(vco_curve.BAND_BITS)]
    lines = vco_curve.oscillator_lines(includes, vdd, f"Converter edge sensitivity, band {band}", temp,
                                       f"{vctrl:.4f}", [value * vdd for value in bits], vco_curve.SMALL_KICK)
    lines = [line for line in lines if not line.startswith(".save")]

    # Add one source a kicked node of each copy
    grouped = {}
    for copy, node, start, charge, _ in kicks:
        grouped.setdefault((copy, node), []).append((start, charge))
    for (copy, node), items in grouped.items():
        times, charges = zip(*items)
        lines.append(kick_line(f"ikick_{copy}_{node}", converter_net(copy, node), times, charges))

    # Save the ring, the outputs and one converter's nodes
    ring = [f"{side}{stage}" for stage in range(1, 5) for side in "pn"]
    outputs = [copy for copy, _, _ in copies]
    inner = [f"xbuf_{noise_copy[0]}.{node}" for node in internal_nodes(CONVERTER, "phase_buf")]
    saved = " ".join(f"v({net})" for net in ring + outputs + inner + ["nbias", "pd"])
    stop = max(start for _, _, start, _, _ in kicks) + (SLOT_CYCLES + TRAILING_CYCLES) * period_s
    step = period_s / STEPS_PER_CYCLE
    lines += [f".save {saved}", ".control", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              f"wrdata converter.txt {saved}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_period(data, start):
    """Period of p1 minus n1 over the cycles before start."""
    rising = measure.crossings(data["time"], data["v(p1)"] - data["v(n1)"], 0.0, "rise")
    settled = rising[rising < start][-4:]
    if settled.size < 4:
        raise EdgeNoiseError("the ring did not run before the first kick")
    return float(np.median(np.diff(settled)))


def input_phase(data, inp, inn, when, period_s):
    """Cycle fraction of each time in when after its copy's input rising crossing."""
    rising = measure.crossings(data["time"], data[f"v({inp})"] - data[f"v({inn})"], 0.0, "rise")
    index = np.searchsorted(rising, when) - 1
    if np.any(index < 0):
        raise EdgeNoiseError("a kick comes before its converter's first input edge")
    return ((np.asarray(when) - rising[index]) / period_s) % 1.0


def converter_points(data, copy, period_s, start, count):
    """Every node voltage of one converter at count points of its last cycle before start,
    from its input rising crossing, as (instants, [{node: voltage}])."""
    out, inp, inn = copy
    rising = measure.crossings(data["time"], data[f"v({inp})"] - data[f"v({inn})"], 0.0, "rise")
    rising = rising[rising < start - period_s]
    if rising.size == 0:
        raise EdgeNoiseError(f"converter {out} has no whole cycle before its first kick")
    instants = np.arange(count) / count * period_s
    nets = {"inp": inp, "inn": inn, "out": out, "nbias": "nbias", "pd": "pd"}
    nets.update({node: f"xbuf_{out}.{node}" for node in internal_nodes(CONVERTER, "phase_buf")})
    points = []
    for instant in instants:
        when = rising[-1] + instant
        points.append({node: float(np.interp(when, data["time"], data[f"v({net})"])) for node, net in nets.items()})
    return instants, points


def read_converter(data, kicks, vdd, start):
    """Each node's Sensitivity for the rising and the falling output edge, the doubled kicks'
    error, the tail ratio and the ring's period, from the kicked transient."""
    copies, _ = converter_copies()
    for net in ["time"] + [f"v({copy})" for copy, _, _ in copies]:
        if net not in data:
            raise EdgeNoiseError(f"the kicked transient did not write {net}")
    period = ring_period(data, start)

    # Fit every copy's delays together for the tail ratio
    fitted, owned = {}, {}
    for copy, inp, inn in copies:
        own = sorted((kick_centre(s), charge, node, doubled) for c, node, s, charge, doubled in kicks if c == copy)
        if not own:
            continue
        delays = edge_delays(data["time"], data[f"v({inp})"] - data[f"v({inn})"], data[f"v({copy})"], vdd / 2)
        fitted[copy] = (delays, [item[0] for item in own])
        owned[copy] = (inp, inn, own)
    ratio, fits, misfit = fit_copies(fitted, quiet_from=start - QUIET_CYCLES * period, knot_spacing=DRIFT_KNOTS)

    # Gather each node's points by the phase of its copy's input
    gathered, pairs = {}, []
    for copy, (inp, inn, own) in owned.items():
        phases = input_phase(data, inp, inn, np.array([item[0] for item in own]), period)
        previous = None
        for index, ((centre, charge, node, doubled), phase) in enumerate(zip(own, phases)):
            shift = {edge: fits[copy][edge][index] / charge for edge in EDGES}
            if doubled:
                pairs.append((node, previous, shift))
            else:
                gathered.setdefault(node, []).append((phase * period, shift))
            previous = shift

    # Spread each node's points over the cycle
    result = {edge: [] for edge in EDGES}
    for node in converter_nodes():
        items = sorted(gathered.get(node, []), key=lambda item: item[0])
        if len(items) < 2:
            raise EdgeNoiseError(f"node {node} was kicked at fewer than two instants")
        instant = np.array([item[0] for item in items])
        gaps = np.diff(np.concatenate([instant, [instant[0] + period]]))
        if np.min(gaps) < 0.25 * period / len(items):
            raise EdgeNoiseError(f"the kicks on node {node} bunch together, so the ring's phases are not where "
                                 "the schedule expects them")
        weight = cell_widths(instant, span=period)
        for edge in EDGES:
            shift = np.array([item[1][edge] for item in items])
            result[edge].append(Sensitivity(node, instant, weight, shift, ratio))

    # Compare each doubled kick with the single kick before it on its copy
    errors = []
    for node, single, double in pairs:
        if single is None:
            raise EdgeNoiseError(f"the doubled kick on {node} has no single kick before it")
        for edge in EDGES:
            largest = max(float(np.max(np.abs(item.shift))) for item in result[edge] if item.node == node)
            errors.append(doubled_error(single[edge], double[edge], largest))
    return result, check_linearity(errors), ratio, period, misfit


def converter_noise(folder, includes, vdd, band, vctrl, carrier_hz, frequency, temp=None):
    """Edge-time noise of the rising and the falling edge of a lane converter's output, with the
    figures read on the way."""
    folder = Path(folder)
    nodes = converter_nodes()
    copies, noise_copy = converter_copies()
    period = 1 / carrier_hz
    kicks = converter_schedule(period, nodes, copies, CONVERTER_PHASES)
    checked_run(converter_deck(includes, vdd, band, vctrl, period, kicks, temp), folder, "converter", temp)
    data = spice.read_wrdata(folder / "converter.txt")
    sensitivities, linearity, ratio, measured, misfit = read_converter(data, kicks, vdd, SETTLE)
    if abs(measured * carrier_hz - 1) > 0.03:
        raise EdgeNoiseError(f"the ring runs at {1e-6 / measured:.1f} MHz, not at the carrier's "
                             f"{carrier_hz * 1e-6:.1f} MHz, so the lock point is wrong")

    # Read the device noise at points of the cycle and interpolate it to the kicks
    grid, points = converter_points(data, noise_copy, measured, SETTLE, NOISE_POINTS)
    frozen = node_noise(folder / "frozen", includes, vdd, CONVERTER, "phase_buf", points, nodes, carrier_hz,
                        frequency, "Converter noise across the cycle", temp)
    blocks = {}
    for edge in EDGES:
        noise = {item.node: noise_at(item.instant, grid, *frozen[item.node], span=measured)
                 for item in sensitivities[edge]}
        blocks[edge] = combine("converter", edge, sensitivities[edge], noise, measured, carrier_hz, frequency,
                               linearity)
    return blocks, {"tail_ratio": ratio, "period_s": measured, "kicks": len(kicks), "misfit_s": misfit}


# Divider on kit-buffered clocks

def divider_lines(includes, vdd, period_s, copies, source_delay, kicks, analysis, state=None, temp=None):
    """Deck of copies of div678 at N = 8, each clocked through its own kit buffer and loaded by
    the sequential detector's mux, the precharge detector, div4 and the feedback route as pll_core
    places them, with the mux in its undivided state.

    state, when given, maps every node of copy 0 and every shared node to its voltage, and each
    copy starts from it under its own names."""
    lines = ["* Divider edge sensitivity", includes, spice.kit_cells(), *temperature_lines(temp), "",
             f"vsupply vdd 0 {vdd}", "vground vss 0 0", "vlow lowsrc 0 0", f"vhigh highsrc 0 {vdd}",
             f"vclock clocksrc 0 pulse(0 {vdd} {source_delay:.5e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
             f"{period_s / 2 - CLOCK_EDGE:.4e} {period_s:.4e})",
             "xsel0 lowsrc vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_2",
             "xsel1 highsrc vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_2",
             "xref lowsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2",
             "xacq4 lowsrc vss vss vdd vdd acq4 sky130_fd_sc_hd__buf_2"]
    for copy in range(copies):
        lines += ["", f"xclockbuf_{copy} clocksrc vss vss vdd vdd clk_{copy} {DIVIDER_CLOCK_BUFFER}",
                  f"xwclk_{copy} clk_{copy} vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58",
                  f"xdiv_{copy} vdd vss clk_{copy} sel0 sel1 fb_{copy} div678",
                  f"xmuxfb_{copy} fb_{copy} fb4_{copy} acq4 vss vss vdd vdd fbseq_{copy} sky130_fd_sc_hd__mux2_1",
                  f"xpfdseq_{copy} vdd vss ref fbseq_{copy} upc_{copy} dnc_{copy} pfd_seq",
                  f"xpfdpre_{copy} vdd vss ref fb_{copy} upf_{copy} upfb_{copy} dnf_{copy} dnfb_{copy} pfd_pre",
                  f"xdiv4_{copy} vdd vss fb_{copy} fb4_{copy} div4",
                  f"xwfb_{copy} fb_{copy} vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16"]
    lines.append("")
    for copy, node, start, charge in kicks:
        net = f"fb_{copy}" if node == "out" else f"xdiv_{copy}.{node}"
        lines.append(kick_line(f"ikick_{copy}_{node}", net, [start], [charge]))

    # Start every copy from the settled state of copy 0
    if state is not None:
        lines.append("")
        for name, value in state.items():
            for copy in range(copies) if copy_node(name) else [None]:
                lines.append(f".ic v({renamed_net(name, copy)})={value:.6f}")
    lines += ["", ".options method=trap", ".options klu", ".options rshunt=1e12", *analysis, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def copy_node(name):
    """Whether a node of the divider deck belongs to copy 0."""
    return name.split(".")[0].endswith("_0")


def renamed_net(name, copy):
    if copy is None:
        return name
    head, dot, rest = name.partition(".")
    return f"{head[:-2]}_{copy}{dot}{rest}"


def deck_state(data, when):
    """Every node voltage of a written transient at when, but the sources' nodes.

    The devices' own body nodes are left out, since .ic cannot name them. They start at 0 V
    and follow their terminals within picoseconds, which the restart check covers."""
    state = {}
    for name, values in data.items():
        node = name[2:-1] if name.startswith("v(") else name
        if node in ("time", *SOURCES) or node.endswith("#branch") or node.startswith(("i(", "@", "m.")):
            continue
        state[node] = float(np.interp(when, data["time"], values))
    if not any(copy_node(name) for name in state):
        raise EdgeNoiseError("the settled divider run wrote no node of its copy")
    return state


def divider_timing(data, vdd, period_s, copy=0):
    """Rising clock and fb crossings of one copy, and each fb edge's clock index and delay."""
    clock = measure.crossings(data["time"], data[clock_name(data, copy)], vdd / 2, "rise")
    output = measure.crossings(data["time"], data[output_name(data, copy)], vdd / 2, "rise")
    if clock.size < 1 or output.size < 1:
        raise EdgeNoiseError(f"copy {copy} of the divider did not run")
    index = np.searchsorted(clock, output) - 1
    if np.any(index < 0):
        raise EdgeNoiseError("fb rose before the first clock edge")
    if np.any(np.diff(index) != DIVIDER_RATIO):
        raise EdgeNoiseError(f"the divider counted {sorted(set(np.diff(index).tolist()))}, not {DIVIDER_RATIO}")
    delay = output - clock[index]
    if np.any(delay > period_s / 2):
        raise EdgeNoiseError("fb rises more than half a clock period after its clock edge")
    return clock, output, index, delay


def clock_name(data, copy):
    return written_name(data, f"clk_{copy}")


def output_name(data, copy):
    return written_name(data, f"fb_{copy}")


def written_name(data, net):
    """Column of a net in a written transient, by either of ngspice's names."""
    for name in (f"v({net})", net):
        if name in data:
            return name
    raise EdgeNoiseError(f"the divider transient did not write {net}")


def divider_kick_list():
    """(node, instant index, charge, doubled) of every divider kick."""
    count = len(DIVIDER_EARLY) + len(DIVIDER_LATE)
    wanted = [(node, index, DIVIDER_CHARGE, False) for node in DIVIDER_NODES for index in range(count)]
    for node, index in DIVIDER_DOUBLED:
        if node not in DIVIDER_NODES or not 0 <= index < count:
            raise EdgeNoiseError(f"the doubled kick on {node} at instant {index} has no single kick")
        wanted.append((node, index, 2 * DIVIDER_CHARGE, True))
    return wanted


def divider_instants(period_s, delay_s):
    """Kick instants after the clock edge that ends the count, in seconds."""
    return np.array([fraction * period_s for fraction in DIVIDER_EARLY] +
                    [fraction * delay_s for fraction in DIVIDER_LATE])


def divider_noise(folder, includes, vdd, carrier_hz, frequency, temp=None):
    """Edge-time noise of the rising edge of fb, which both detectors take, with the figures
    read on the way.

    One copy settles through a whole count, and every node voltage is taken shortly before the
    clock edge that ends a count. Each kick then gets its own copy started from that state,
    beside a copy left alone, so that a kick costs one clock period instead of eight."""
    folder = Path(folder)
    period = 1 / carrier_hz
    internal = internal_nodes(DIVIDER, "div678")
    for node in DIVIDER_NODES:
        if node != "out" and node not in internal:
            raise EdgeNoiseError(f"div678 has no node {node}")

    # Settle one copy through a whole count and keep its last count
    stop = (SETTLE_CYCLES + DIVIDER_RATIO + 1) * period
    step = period / STEPS_PER_CYCLE
    analysis = [".control", "set wr_singlescale", "set wr_vecnames",
                f"tran {step:.4e} {stop:.4e} {stop - (DIVIDER_RATIO + 0.5) * period:.4e} {step:.4e} uic",
                "wrdata settle.txt all"]
    checked_run(divider_lines(includes, vdd, period, 1, period / 2, [], analysis, temp=temp), folder,
                "divider_settle", temp)
    data = spice.read_wrdata(folder / "settle.txt")
    clock, output, _, delay = divider_timing(data, vdd, period)
    rise_time = edge_time(data, clock_name(data, 0), vdd, "rise")
    fall_time = edge_time(data, clock_name(data, 0), vdd, "fall")
    clock_at = float(clock[np.searchsorted(clock, output[-1]) - 1])
    source = period / 2 + round((clock_at - period / 2) / period) * period
    buffer_delay = clock_at - source
    delay_s = float(delay[-1])
    restart = source - RESTART * period
    if restart < data["time"][0]:
        raise EdgeNoiseError("the settled run did not keep the clock period before fb's edge")
    state = deck_state(data, restart)

    # Kick one copy each, all from the settled state, and leave copy 0 alone
    wanted = divider_kick_list()
    instants = divider_instants(period, delay_s)
    edge_at = RESTART * period + buffer_delay
    kicks = [(number + 1, node, edge_at + instants[point] - isf.KICK_RISE - isf.KICK_FLAT / 2, charge)
             for number, (node, point, charge, _) in enumerate(wanted)]
    if min(kick[2] for kick in kicks) <= 0:
        raise EdgeNoiseError("a divider kick comes before the restart")
    copies = len(wanted) + 1
    saved = [f"clk_{copy}" for copy in range(copies)] + [f"fb_{copy}" for copy in range(copies)]
    saved += ["sel0", "sel1"] + [f"xdiv_0.{node}" for node in internal]
    names = " ".join(f"v({net})" for net in saved)
    stop = edge_at + delay_s + 0.25 * period
    analysis = [f".save {names}", ".control", "set wr_singlescale", "set wr_vecnames",
                f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic", f"wrdata divider.txt {names}"]
    checked_run(divider_lines(includes, vdd, period, copies, RESTART * period, kicks, analysis, state, temp), folder,
                "divider", temp)
    data = spice.read_wrdata(folder / "divider.txt")
    for net in saved:
        if f"v({net})" not in data:
            raise EdgeNoiseError(f"the divider transient did not write v({net})")
    sensitivities, linearity, clock_edge = read_divider(data, vdd, wanted, instants, period, delay_s)

    # Read the device noise of the still copy at each instant
    points = []
    for instant in instants:
        when = clock_edge + instant
        point = {node: float(np.interp(when, data["time"], data[f"v(xdiv_0.{node})"])) for node in internal}
        for port, net in (("clk", "clk_0"), ("sel0", "sel0"), ("sel1", "sel1"), ("out", "fb_0")):
            point[port] = float(np.interp(when, data["time"], data[f"v({net})"]))
        points.append(point)
    frozen = node_noise(folder / "frozen", includes, vdd, DIVIDER, "div678", points, list(DIVIDER_NODES), carrier_hz,
                        frequency, "Divider noise around its output edge", temp)
    block = combine("divider", "rise", sensitivities, frozen, DIVIDER_RATIO * period, carrier_hz, frequency,
                    linearity)
    return block, {"delay_s": delay_s, "clock_rise_s": rise_time, "clock_fall_s": fall_time, "kicks": len(kicks)}


def clock_edges(folder, includes, vdd, band, vctrl, carrier_hz, temp=None):
    """20 to 80% rise and fall times of the ninth converter's output with the divider and its
    load on it in the oscillator deck, and fb's delay after it, to set beside the kit clock's."""
    period = 1 / carrier_hz
    bits = [(band >> bit) & 1 for bit in range(vco_curve.BAND_BITS)]
    lines = vco_curve.oscillator_lines(includes, vdd, f"Divider clock edges, band {band}", temp, f"{vctrl:.4f}",
                                       [value * vdd for value in bits], vco_curve.SMALL_KICK)
    lines = [line for line in lines if not line.startswith((".save", f"xload_{CLOCK_CONVERTER} "))]
    lines += ["vlow lowsrc 0 0", f"vhigh highsrc 0 {vdd}",
              "xsel0 lowsrc vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_2",
              "xsel1 highsrc vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_2",
              "xref lowsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2",
              "xacq4 lowsrc vss vss vdd vdd acq4 sky130_fd_sc_hd__buf_2",
              f"xwclk {CLOCK_CONVERTER} vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58",
              f"xdiv vdd vss {CLOCK_CONVERTER} sel0 sel1 fb div678",
              "xmuxfb fb fb4 acq4 vss vss vdd vdd fbseq sky130_fd_sc_hd__mux2_1",
              "xpfdseq vdd vss ref fbseq upc dnc pfd_seq", "xpfdpre vdd vss ref fb upf upfb dnf dnfb pfd_pre",
              "xdiv4 vdd vss fb fb4 div4", "xwfb fb vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16"]
    step = period / STEPS_PER_CYCLE
    stop = SETTLE + 2 * DIVIDER_RATIO * period
    saved = f"v({CLOCK_CONVERTER}) v(fb)"
    lines += [f".save {saved}", ".control", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              f"wrdata clock.txt {saved}", "quit", ".endc", ".end"]
    checked_run("\n".join(lines) + "\n", folder, "clock_edges", temp)
    data = spice.read_wrdata(Path(folder) / "clock.txt")
    settled = data["time"] > SETTLE
    data = {name: values[settled] for name, values in data.items()}
    data["v(clk_0)"], data["v(fb_0)"] = data.pop(f"v({CLOCK_CONVERTER})"), data.pop("v(fb)")
    _, _, _, delay = divider_timing(data, vdd, period)
    return edge_time(data, "v(clk_0)", vdd, "rise"), edge_time(data, "v(clk_0)", vdd, "fall"), float(delay[-1])


def edge_time(data, net, vdd, edge):
    """Median 20 to 80% time of a net's edges."""
    low = measure.crossings(data["time"], data[net], 0.2 * vdd, edge)
    high = measure.crossings(data["time"], data[net], 0.8 * vdd, edge)
    first, second = (low, high) if edge == "rise" else (high, low)
    index = np.searchsorted(second, first)
    used = index < second.size
    if np.count_nonzero(used) == 0:
        raise EdgeNoiseError(f"{net} has no whole {edge} edge")
    return float(np.median(second[index[used]] - first[used]))


def read_divider(data, vdd, wanted, instants, period_s, delay_s):
    """Each divider node's Sensitivity for the rising edge of fb, the doubled kicks' error and
    the still copy's clock edge.

    wanted holds (node, instant index, charge, doubled) of the kick on each copy from 1 on.
    Copy 0 is never kicked, and its fb edge must come delay_s after its clock edge as in the
    settled run, to within RESTART_TOLERANCE."""
    clock, reference, _, delay = divider_timing(data, vdd, period_s, 0)
    if reference.size != 1:
        raise EdgeNoiseError(f"the still divider copy gave {reference.size} fb edges, not one")
    if abs(delay[0] - delay_s) > RESTART_TOLERANCE:
        raise EdgeNoiseError(f"the restarted divider's fb edge comes {(delay[0] - delay_s) * 1e12:+.2f} ps from the "
                             "settled run's")
    single, double = {}, {}
    for copy, (node, point, charge, doubled) in enumerate(wanted, start=1):
        _, output, _, _ = divider_timing(data, vdd, period_s, copy)
        if output.size != 1:
            raise EdgeNoiseError(f"divider copy {copy} gave {output.size} fb edges, not one")
        (double if doubled else single)[(node, point)] = (output[0] - reference[0]) / charge

    # Weight each instant over the half period in which s3 floats and the rise up to fb
    weight = cell_widths(instants, bounds=(-DIVIDER_WINDOW * period_s, delay_s))
    result, errors = [], []
    for node in DIVIDER_NODES:
        if any((node, point) not in single for point in range(len(instants))):
            raise EdgeNoiseError(f"divider node {node} was not kicked at every instant")
        shift = np.array([single[(node, point)] for point in range(len(instants))])
        result.append(Sensitivity(node, instants.copy(), weight, shift[:, None], 0.0))
    for (node, point), value in double.items():
        largest = float(np.max(np.abs([single[(node, index)] for index in range(len(instants))])))
        errors.append(doubled_error([single[(node, point)]], [value], largest))
    return result, check_linearity(errors), float(clock[np.searchsorted(clock, reference[0]) - 1])


# Estimate

@dataclass
class Estimate:
    frequency: np.ndarray
    carrier_hz: float
    converter: dict
    divider: BlockNoise
    figures: dict
    processor_minutes: float


def estimate(folder, includes, vdd, band, vctrl, carrier_hz, frequency, temp=None):
    """Edge-time PSDs (one-sided, s^2/Hz, at frequency) of a lane converter's rising and falling
    output edges and of the divider's rising fb edge at a lock point at N = 8.

    includes must hold the corner's models and the netlists of the oscillator's cells, div678,
    both detectors and div4. The converter's noise reaches the output unshaped, and the
    divider's like the reference's. Every figure is an estimate from simulated sensitivities
    and the kit models' device noise."""
    folder = Path(folder)
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise EdgeNoiseError("the offsets must be positive and rising")
    if not carrier_hz > 0:
        raise EdgeNoiseError("the carrier must be a positive frequency")
    before = spice.processor_minutes()
    converter, converter_figures = converter_noise(folder / "converter", includes, vdd, band, vctrl, carrier_hz,
                                                   frequency, temp)
    divider, divider_figures = divider_noise(folder / "divider", includes, vdd, carrier_hz, frequency, temp)
    figures = {**{f"converter_{key}": value for key, value in converter_figures.items()},
               **{f"divider_{key}": value for key, value in divider_figures.items()}}
    return Estimate(frequency, carrier_hz, converter, divider, figures, spice.processor_minutes() - before)


def largest_share(block):
    node = max(block.node_share, key=block.node_share.get)
    return node, block.node_share[node]


def report(value):
    """Print each block's per-edge and integrated jitter and its largest node, as estimates."""
    figures = value.figures
    print("edge noise estimate from simulated sensitivities and device noise, before loop shaping")
    print(f"converter: {figures['converter_kicks']} kicks, ring period "
          f"{figures['converter_period_s'] * 1e12:.1f} ps, tail ratio {figures['converter_tail_ratio']:.2f} an edge, "
          f"delays fitted to {figures['converter_misfit_s'] * 1e15:.0f} fs rms")
    print(f"divider: {figures['divider_kicks']} kicks, fb {figures['divider_delay_s'] * 1e12:.1f} ps after its "
          f"clock edge, kit clock 20-80% rise {figures['divider_clock_rise_s'] * 1e12:.1f} ps, fall "
          f"{figures['divider_clock_fall_s'] * 1e12:.1f} ps")
    low, high = pn.BAND
    blocks = [(f"converter_{edge}", value.converter[edge]) for edge in EDGES] + [("divider_rise", value.divider)]
    for name, block in blocks:
        node, share = largest_share(block)
        print(f"{name}: doubled kick off by {100 * block.doubled_error:.1f}% of the node's largest, "
              f"largest node {node} with {100 * share:.0f}% of the integrated jitter squared")
        print(f"{name}_edge_rms_fs = {block.rms_s * 1e15:.1f}")
        print(f"{name}_jitter_fs = {block.integrated_s * 1e15:.1f}")
    print(f"(jitter over {low:g} to {high:g} Hz at {value.carrier_hz * 1e-6:g} MHz before loop shaping, "
          "per-edge rms from the white part alone)")
    print(f"edge noise processor time {value.processor_minutes:.2f} min")
