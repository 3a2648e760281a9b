"""Closed-loop bench"""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import compare, params as loop_params, search
from model.loop import SampledLoop
from sukvane import loop_lock, measure, search_tuning, spice, vco_curve
from sukvane.benches import model as model_bench

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = ["bias_gen", "pfd_seq", "pfd_pre", "range_det", "cp_coarse", "cp_fine",
          "loop_filter", "vco_ctrl", "ring_core", "phase_buf", "div678", "div4"]
CORNERS = {"tt": (1.8, 27), "ss": (1.71, 125), "ff": (1.89, -40)}

# Oscillator, converters and dividers of the settling run, and the files that stand in for them
# with the fitted ring
BEHAVIOURAL = ["vco_ctrl", "ring_core", "phase_buf", "div678", "div4"]
SETTLING_FILES = ["vco_ctrl.spice", "phase_buf_passthrough.spice", "div678_passthrough.spice", "div4.spice"]
SETTLING_STEP = 200e-12

REFERENCE_HZ = loop_lock.REFERENCE_HZ
PERIOD = loop_lock.PERIOD
DIVIDE = loop_lock.DIVIDE
TARGET_HZ = REFERENCE_HZ * DIVIDE
LATE = 6e-9
RELEASE = 50e-9
EDGE = loop_lock.EDGE
HOLD = 300e-9
BAND_PS = 50e-12

# Reference phase step and the response compared with the model
STEP_S = 1e-9
RESPONSE_S = 600e-9

# Whole transistor loop, the lock bench's scheme (make loop)
# Every corner of the loop bench runs the two runs, since the whole loop takes over an hour at tt.
# It hands over about 340 ns after release and its offset settles by about 570 ns, but C1
# keeps falling long after. Over the 300 ns before 1.3 us it still moved as a 26 ps pump
# offset would move it, against a limit of 10 ps, and that figure falls by about e every
# 300 ns, so the step comes at 1.7 us. The sixteen-band loop costs about 2 s of ngspice time
# for each simulated nanosecond (doc/failures/loop-run-length.md), so the run with the
# response takes well over an hour.
WHOLE_STEP = 1.7e-6
WHOLE_STOP = WHOLE_STEP + RESPONSE_S

# Whole transistor loop in the divided mode (make loop-acq4)
# The divided reference starts whole periods and LATE behind the divided feedback, which only the
# divided sequential detector resolves. A probe run holds preset past release and reads where
# both dividers rise, and leading reference edges are left out to set the lag. The divided
# coarse loop has a quarter of the normal gain, so the run takes no step and is judged over the
# HOLD before ACQ4_STOP.
ACQ4_STOP = 2.0e-6
ACQ4_PROBE = RELEASE + 5 * PERIOD
DIVIDED = 4
DIVIDED_VECTORS = ["v(xpll.ref4)", "v(fb4)"]

# Settling run, checked every five cycles from a hold window after release
# It ends once its offset moves less than SETTLE_MOVE over five cycles in fine mode, and
# after SETTLE_CHECKS checks at most.
SETTLE_INTERVAL = 5 * PERIOD
SETTLE_MOVE = 0.5e-12
SETTLE_CHECKS = 100

# Plain cycles of the plain run started in lock
# The transistor loop holds its offset about 20 ps from the settling run's at ss and needs over
# 20 cycles to get there, so ten plain cycles left the static error still moving.
PLAIN_CYCLES = 30

# Static error over the plain run's last cycles, given only where it drifts less than this
STATIC_CYCLES = 5
STATIC_DRIFT_LIMIT = 2e-12

# Plain cycles that the plain run may add, five at a time, before it ends
# The offset at ff wanders by about a picosecond from cycle to cycle, so a window of five can
# read over 2 ps where the whole run moves by less. The run ends once its own reading is a
# tenth inside the limit, and the bench judges the drift again on the written edges.
PLAIN_MOST = 60
PLAIN = loop_lock.PlainCycles(least=PLAIN_CYCLES, most=PLAIN_MOST, accept=0.9 * STATIC_DRIFT_LIMIT,
                              chunk=STATIC_CYCLES)

# Plain cycles of the step run, which starts beside the plain run from the same start-up
# In the e5d9c08 runs (schematic) the offset moved 3.8 ps over the first ten cycles at ss and
# under 1 ps after them, so a step after ten cycles leaves about 0.1% of the step in the
# response's baseline. The bench prints that shift against the plain run, and the ss run of
# commit 91d7123 read 0.1 ps.
STEP_PLAIN_CYCLES = 10
STEP_PLAIN = loop_lock.PlainCycles(least=STEP_PLAIN_CYCLES, most=STEP_PLAIN_CYCLES, accept=PLAIN.accept,
                                   chunk=STATIC_CYCLES)

# Output phase of the plain run whose spectrum gives the reference spur, and its record
# ph0 is the converter output on its lane's load. The record is the run's last whole reference
# periods, which leave out at least the first nine plain cycles, where the offset still moves.
OUTPUT = "v(ph0)"
SPUR_CYCLES = 20

# Tuning points of the chosen band, with the preset levels that band search reads
# The band is tuned in one sweep through these points and the preset levels, and a point within
# NEAR_PRESET of a preset level is left out. Merged with the search's own sweep, whose steps settle
# otherwise, the curve read one part to about 0.2%, which over 5 mV put band 15 out of order at ss.
CURVE_VCTRL = np.round(np.arange(0.45, 1.3501, 0.1), 2)
NEAR_PRESET = 0.03

# Still C1 node: the pump current that its drift needs, as a phase offset
# Nominal C1 and fine pump current at code 01, for this estimate only.
C1_FARAD = 25e-12
FINE_AMPERE = 20e-6
TAIL_LIMIT = 10e-12

# Filter preset levels against psel1, psel0
PRESETS = {(0, 0): 1 / 3, (0, 1): 1 / 2, (1, 0): 2 / 3}

# Saved vectors of the runs from preset, and the reference source that the settling run reads
VECTORS = ["v(ref)", "v(xpll.fb)", "v(vctrl)", "v(xpll.xfilter.zero)", "v(xpll.xrange.filtered)",
           "v(lc)", "v(ph0)", "i(vsupply)"]
REF_SOURCE = "v(refsrc)"


def sorted_curve(vctrl, frequency):
    """A tuning curve as float arrays in rising vctrl, with two or more points of each."""
    vctrl, frequency = (np.asarray(array, dtype=float) for array in (vctrl, frequency))
    if vctrl.size < 2 or vctrl.size != frequency.size:
        raise measure.MeasureError("a tuning curve needs two or more points of each")
    order = np.argsort(vctrl)
    return vctrl[order], frequency[order]


def lock_vctrl(vctrl, frequency, target):
    """vctrl where a rising tuning curve meets the target, linear between points and past the ends."""
    vctrl, frequency = sorted_curve(vctrl, frequency)
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the tuning curve does not rise with vctrl")

    # Pick the segment that holds the target, or the end segment nearest it
    index = int(np.clip(np.searchsorted(frequency, target) - 1, 0, vctrl.size - 2))
    slope = (frequency[index + 1] - frequency[index]) / (vctrl[index + 1] - vctrl[index])
    return float(vctrl[index] + (target - frequency[index]) / slope)


def search_gain(vctrl, frequency, vdd):
    """Oscillator gain in Hz/V between VDD/3 and 2VDD/3, where band search counts the band."""
    vctrl, frequency = sorted_curve(vctrl, frequency)
    low, high = vdd / 3, 2 * vdd / 3
    if vctrl[0] > low or vctrl[-1] < high:
        raise measure.MeasureError("the tuning curve does not reach VDD/3 and 2VDD/3")
    return float((np.interp(high, vctrl, frequency) - np.interp(low, vctrl, frequency)) / (high - low))


def choose_preset(v_lock, vdd):
    """psel1, psel0 whose preset level lies nearest the lock vctrl."""
    return min(PRESETS, key=lambda code: abs(PRESETS[code] * vdd - v_lock))


def settle_time(ref_edges, offsets, final_offset, band, start):
    """Time from start to the first ref edge after which every offset stays within band of final_offset."""
    ref_edges, offsets = (np.asarray(array, dtype=float) for array in (ref_edges, offsets))
    if ref_edges.size == 0 or ref_edges.size != offsets.size:
        raise measure.MeasureError("ref edges and offsets must be non-empty and of one length")
    outside = np.flatnonzero(np.abs(offsets - final_offset) > band)
    if outside.size == 0:
        return float(ref_edges[0] - start)
    if outside[-1] == ref_edges.size - 1:
        raise measure.MeasureError("the last offset is outside the band")
    return float(ref_edges[outside[-1] + 1] - start)


def average_power(time_s, supply_current, vdd, start, stop):
    """Mean power drawn from a supply source over [start, stop], from its branch current."""
    time_s, supply_current = (np.asarray(array, dtype=float) for array in (time_s, supply_current))
    if time_s.size < 2 or time_s.size != supply_current.size:
        raise measure.MeasureError("time and current must be of one length, two or more samples")
    if not time_s[0] <= start < stop <= time_s[-1]:
        raise measure.MeasureError("the power window lies outside the run")

    # Integrate on the solver's own points, with the window ends interpolated
    inside = (time_s > start) & (time_s < stop)
    points = np.concatenate(([start], time_s[inside], [stop]))
    current = np.interp(points, time_s, supply_current)
    energy = -vdd * np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(points))
    return float(energy / (stop - start))


def reference_edges(fb_edge, stop):
    """Reference rising edges LATE after fb_edge, repeated at the reference period from 5 ns to stop."""
    period = 1 / REFERENCE_HZ
    first = fb_edge + LATE
    first -= period * np.floor((first - 5e-9) / period)
    return np.arange(first, stop, period)


def sampled_before(ref_edges, time_s, value, start, stop, lead=1e-9):
    """Value lead before each ref edge inside [start, stop], where the pumps are idle."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    time_s, value = measure._time_value(time_s, value)
    picked = ref_edges[(ref_edges >= start) & (ref_edges <= stop)] - lead
    picked = picked[(picked >= time_s[0]) & (picked <= time_s[-1])]
    if picked.size < 2:
        raise measure.MeasureError("fewer than two ref edges inside the window")
    return picked, np.interp(picked, time_s, value)


def node_drift(ref_edges, time_s, value, start, stop):
    """Slope in V/s of a straight line through a node's samples before each ref edge in [start, stop]."""
    picked, samples = sampled_before(ref_edges, time_s, value, start, stop)
    return float(np.polyfit(picked, samples, 1)[0])


def tail_offset(slope, capacitance=C1_FARAD, current=FINE_AMPERE, period=PERIOD):
    """Phase offset in seconds whose pump charge each cycle moves C1 at slope V/s."""
    slope, capacitance, current, period = (measure._scalar(value, name) for value, name in (
        (slope, "slope"), (capacitance, "capacitance"), (current, "current"), (period, "period")))
    if capacitance <= 0 or current <= 0 or period <= 0:
        raise measure.MeasureError("capacitance, current and period must be positive")
    return slope * capacitance * period / current


def edges_inside(edges, start, stop):
    """Edges in [start, stop)."""
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges < stop)]


@dataclass
class TenCycles:
    ref_count: int
    fb_count: int
    offsets: np.ndarray


def ten_cycles(ref_edges, fb_edges, lock_start, cycles=10, period=PERIOD):
    """Reference and feedback rise counts in the cycles from lock_start, and each cycle's offset.

    The window runs from half a period before lock_start to half a period before the edge
    after the last cycle, so a feedback rise on either side of its reference counts once.
    """
    ref = measure._edges(ref_edges, "ref edges")
    fb = measure._edges(fb_edges, "fb edges")
    start, stop = lock_start - period / 2, lock_start + (cycles - 0.5) * period
    ref_in, fb_in = edges_inside(ref, start, stop), edges_inside(fb, start, stop)
    if ref_in.size == 0 or fb_in.size == 0:
        raise measure.MeasureError("no reference or feedback rise inside the ten cycles")
    _, offsets = measure.phase_offsets(ref_in, fb_in)
    return TenCycles(int(ref_in.size), int(fb_in.size), offsets)


def static_offset(offsets, last=5):
    """Mean of the last offsets of a run started in lock, after its start transient."""
    (offsets,) = measure._series(offsets, names=("offsets",))
    if isinstance(last, bool) or not isinstance(last, int) or last < 1:
        raise measure.MeasureError(f"last must be a positive integer, not {last!r}")
    if offsets.size < 2 * last:
        raise measure.MeasureError(f"{offsets.size} offsets, {2 * last} needed to leave the first half out")
    return float(np.mean(offsets[-last:]))


def static_drift(offsets, last=STATIC_CYCLES):
    """Change of the offset over its last cycles, from a straight line through them."""
    (offsets,) = measure._series(offsets, names=("offsets",))
    if isinstance(last, bool) or not isinstance(last, int) or last < 2:
        raise measure.MeasureError(f"last must be an integer of 2 or more, not {last!r}")
    if offsets.size < last:
        raise measure.MeasureError(f"{offsets.size} offsets, {last} needed")
    cycles = np.arange(last, dtype=float)
    return float(np.polyfit(cycles, offsets[-last:], 1)[0] * (last - 1))


def offset_move(offsets, cycles=5):
    """Last offset minus the one cycles earlier, as the settling run's stop check reads it."""
    (offsets,) = measure._series(offsets, names=("offsets",))
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise measure.MeasureError(f"cycles must be a positive integer, not {cycles!r}")
    if offsets.size < cycles + 1:
        raise measure.MeasureError(f"{offsets.size} offsets, {cycles + 1} needed")
    return float(offsets[-1] - offsets[-1 - cycles])


@dataclass
class Correction:
    start: float
    end: float
    vctrl_change: float
    right: bool


def correction(offsets_plain, offsets_moved, vctrl_change, extra, least=0.2):
    """Compare a run whose feedback starts extra seconds further behind with the plain run.

    vctrl_change is the mean vctrl difference between the two runs over the cycles. The
    correction has the right sign when vctrl moves the way of the extra lag (lag pumps UP,
    which speeds the oscillator) and the extra offset shrinks by at least the share least
    of itself from the first cycle to the last.
    """
    plain, moved = measure._series(offsets_plain, offsets_moved, names=("plain offsets", "moved offsets"))
    extra = measure._scalar(extra, "extra")
    vctrl_change = measure._scalar(vctrl_change, "vctrl change")
    if plain.size < 2 or extra == 0:
        raise measure.MeasureError("two or more cycles and a non-zero extra offset are needed")
    difference = moved - plain
    sign = np.sign(extra)
    start, end = float(difference[0]), float(difference[-1])
    right = bool(sign * start > 0 and abs(end) <= (1 - least) * abs(start) and sign * vctrl_change > 0)
    return Correction(start, end, vctrl_change, right)


def level_change(time_s, value, at, before, after):
    """Mean of a waveform over [at, at + after] minus its mean over [at - before, at]."""
    time_s, value = measure._time_value(time_s, value)
    at, before, after = (measure._scalar(number, name) for number, name in
                         ((at, "at"), (before, "before"), (after, "after")))
    if before <= 0 or after <= 0 or at - before < time_s[0] or at + after > time_s[-1]:
        raise measure.MeasureError("the windows must be positive and lie inside the waveform")

    # Average on a fine common grid, so that uneven solver steps weigh evenly
    def mean(start, stop):
        return float(np.mean(np.interp(np.linspace(start, stop, 1001), time_s, value)))
    return mean(at, at + after) - mean(at - before, at)


def step_correction(movement, step_s, vctrl_change, least=0.2):
    """Whether the loop corrects a reference step the right way.

    movement is the feedback's move from its settled offset, cycle by cycle from the first
    moved reference edge, so it starts near zero and should end near step_s. A later reference
    (step_s > 0) leaves the feedback ahead, which pumps down and slows the oscillator, so
    vctrl must move against the step's sign.
    """
    (movement,) = measure._series(movement, names=("movement",))
    step_s = measure._scalar(step_s, "step")
    return correction(np.zeros(movement.size), movement - step_s, vctrl_change, -step_s, least)


def fitted_ring(vctrl, frequency):
    """Behavioural ring_core whose frequency follows the measured tuning curve of one band."""
    vctrl, frequency = measure._series(vctrl, frequency, names=("vctrl", "frequency"))
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if vctrl.size < 2 or np.any(np.diff(vctrl) <= 0) or np.any(frequency <= 0):
        raise measure.MeasureError("the fitted curve needs two or more distinct points of positive frequency")
    table = ", ".join(f"{v:.4f}, {f:.6e}" for v, f in zip(vctrl, frequency))
    template = (ROOT / "benches" / "behavioural" / "ring_core_fitted.spice").read_text()
    if "{table}" not in template:
        raise measure.MeasureError("the fitted ring template has no {table} field")
    return template.replace("{table}", table)


def without_blocks(netlist, names):
    """Netlist text without the top-level subcircuits named."""
    kept, skipping = [], False
    names = {name.lower() for name in names}
    found = set()
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
            found.add(words[1].lower())
        if not skipping:
            kept.append(line)
        elif words and words[0].lower() == ".ends":
            skipping = False
    if skipping:
        raise measure.MeasureError("a removed subcircuit has no .ends")
    missing = names - found
    if missing:
        raise measure.MeasureError(f"the netlist holds no {', '.join(sorted(missing))}")
    return "\n".join(kept) + "\n"


def development_files(folder, corner, behavioural):
    """Write a header and a netlist with the named blocks behavioural, and point the signoff variables at them."""
    vdd, temp = CORNERS[corner]
    header = folder / "header.spice"
    header.write_text(f".lib {loop_lock.kit_file(loop_lock.KIT_LIBRARY)} {corner}\n.temp {temp}\n")
    lines = []
    for block in BLOCKS:
        transistor = ROOT / "circuits" / f"{block}.spice"
        if block in behavioural or not transistor.is_file():
            lines.append(f".include {ROOT / 'benches' / 'behavioural' / f'{block}.spice'}")
        else:
            lines.append(f".include {transistor}")
    netlist = folder / "netlist.spice"
    netlist.write_text("\n".join(lines) + "\n")
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                      SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER=corner)
    return [line.split("/")[-2] for line in lines]


def settling_includes(folder, vctrl, frequency):
    """Include lines of the corner header and a netlist whose oscillator and dividers are behavioural."""
    header, netlist = (Path(os.environ.get(key, "")) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not header.is_file() or not netlist.is_file():
        raise spice.SpiceError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name readable files")
    text = netlist.read_text()
    if re.search(r"^\s*\.include", text, re.MULTILINE | re.IGNORECASE):
        raise measure.MeasureError("the cell netlist includes other files, so its blocks can't be swapped")
    parts = [without_blocks(text, BEHAVIOURAL), fitted_ring(vctrl, frequency)]
    for source in SETTLING_FILES:
        parts.append((ROOT / "benches" / "behavioural" / source).read_text())
    path = Path(folder) / "settling_cells.spice"
    path.write_text("\n".join(parts))
    return f".include {header}\n.include {path}"


@dataclass
class Search:
    decks: object
    tuning: search_tuning.Tuning
    simulate: object
    guess: search.SearchResult


def start_search(pool, folder, includes, vdd, jobs):
    """Start the block decks in pool, and tune the bands that band search for N = 8 asks for on
    the floor counts at the preset levels.

    The div deck runs too, because the loop parameters hold the divider's highest clock. The
    search's bands are tuned beside the block decks, since each of its steps waits for the last.
    """
    folder = Path(folder) / "blocks"
    simulate = search_tuning.spice_simulator(folder / "vco", includes, vdd, None, jobs, "loop_search")
    tuning = search_tuning.Tuning(vdd=float(vdd))
    decks = pool.submit(model_bench.block_decks, folder, vdd, includes, jobs)
    found = search_tuning.settle(tuning, simulate, {TARGET_HZ: lambda count: search.band_search(count, DIVIDE)})
    guess = found[TARGET_HZ]
    print(f"search N = {DIVIDE} on the floor counts: band {guess.band}, "
          f"code {'none' if guess.code is None else model_bench.code_name(guess.code)}", flush=True)
    return Search(decks, tuning, simulate, guess)


def model_result(started, vdd, corner, temp):
    """Block figures, then the band and code that band search gives on the sampled loop."""
    figures = started.decks.result()
    commit = model_bench.source_commit()
    result = model_bench.model_search(figures, started.tuning, started.simulate, vdd, corner, temp, commit,
                                      DIVIDE, moves=False)
    counts = " ".join(f"{band}/{psel}:{count}" for band, psel, count in result.counts)
    print(f"search N = {DIVIDE}: band {result.band}, counts {counts}, gain count {result.gain}, "
          f"wanted scale {result.scale:.3f}, cal_fail {int(result.cal_fail)}")
    if result.cal_fail or result.code is None:
        raise measure.MeasureError(f"band search fails at N = {DIVIDE} (band {result.band}, "
                                   f"wanted pump scale {result.scale:.3f})")
    return figures, commit, result


@dataclass
class Plan:
    band: int
    code: int
    psel: tuple
    curve: tuple
    v_lock: float
    local_gain: float

    def key(self):
        return self.band, self.code, self.psel


def plan(band, code, curve, vdd):
    """Lock estimate, local gain and preset level of one band and code from a tuning curve."""
    v_lock = lock_vctrl(*curve, TARGET_HZ)
    vctrl, frequency = sorted_curve(*curve)
    local_gain = float(np.interp(v_lock, vctrl[:-1] + np.diff(vctrl) / 2, np.diff(frequency) / np.diff(vctrl)))
    return Plan(int(band), int(code), choose_preset(v_lock, vdd), curve, v_lock, local_gain)


def pump_bits(code_index):
    return code_index >> 1, code_index & 1


def curve_points(levels):
    """The preset levels and the band's tuning points less those within NEAR_PRESET of a level, rising."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0:
        raise measure.MeasureError("no preset level to place the tuning points beside")
    kept = [float(v) for v in CURVE_VCTRL if np.min(np.abs(levels - v)) >= NEAR_PRESET]
    return sorted(kept + [float(level) for level in levels])


def band_curve(folder, includes, vdd, band, presets):
    """The chosen band across its tuning points and preset levels, from one sweep, in rising vctrl."""
    tuned = vco_curve.measure_curves(Path(folder) / "band", includes, vdd, [band], curve_points(presets[0]),
                                     name="loop_band")[band]
    vctrl, frequency = sorted_curve(*tuned)
    if np.any(np.diff(vctrl) <= 0):
        raise measure.MeasureError(f"band {band} was measured twice at one vctrl")
    return vctrl, frequency


def settling_stop(checks=SETTLE_CHECKS):
    """Latest end of the settling run."""
    return RELEASE + HOLD + (checks + 2) * SETTLE_INTERVAL


def settling_c1_move():
    """C1 move over a hold window at which the settling run may end, a fifth inside the still-C1 limit."""
    return 0.8 * TAIL_LIMIT * FINE_AMPERE / (C1_FARAD * PERIOD) * HOLD


def halt_offset_lines(vdd):
    """Control lines that set offset to the last feedback rise minus the last reference source edge.

    The offset is read as one trig-targ delay, because ngspice keeps a measured time to seven
    digits, which is a picosecond at a microsecond, while a delay keeps seven digits of itself.
    The source's crossing lies EDGE/2 after its edge, on a straight ramp between breakpoints.
    """
    half = vdd / 2
    return [f"  meas tran fb_delay trig {REF_SOURCE} val={half:g} rise=last targ v(xpll.fb) val={half:g} rise=last",
            f"  let offset = fb_delay + {loop_lock.EDGE / 2:.6e}"]


def settling_control(ref_edges, vectors, name, vdd, checks=SETTLE_CHECKS, step=SETTLING_STEP):
    """Control lines of a settling run that ends once its offset is still, or after checks checks.

    The run halts every five cycles, half a period after a reference source edge, and ends in
    fine mode once the last feedback rise has moved less than SETTLE_MOVE against that edge since
    the last halt, and the C1 node less than settling_c1_move() over the last hold window. The
    source edge is used because the buffered reference's crossing wanders by a few ps from cycle
    to cycle at the settling run's long steps, so vectors must hold REF_SOURCE. The C1 condition
    keeps the run going until the still-C1 check over its last hold window can pass, because the
    offset settles first. The bench repeats both checks on the written data, so a failed measure
    can't end the run as settled. Each halt prints its readings to the run's log.
    """
    if REF_SOURCE not in vectors:
        raise measure.MeasureError(f"the settling run must save {REF_SOURCE}, which its halts read")
    ref_edges = np.asarray(ref_edges, dtype=float)
    late = ref_edges[ref_edges >= RELEASE + HOLD]
    if late.size == 0:
        raise measure.MeasureError("no reference edge after the first hold window")
    first = float(late[0]) + PERIOD / 2
    stop = first + checks * SETTLE_INTERVAL + PERIOD
    half = vdd / 2
    span = int(round(HOLD / SETTLE_INTERVAL))
    return ["set numdgt=12", f"let c1_at = vector({checks})", "let checks = 0", "let previous = 1",
            f"let next = {first:.6e}",
            "stop when time > $&next",
            f"tran {step:g} {stop * 1e12:.1f}p 0 {step:g} uic",
            f"while checks < {checks}",
            *halt_offset_lines(vdd),
            "  let lc_now = v(lc)[length(time) - 1]",
            "  let c1_now = v(xpll.xfilter.zero)[length(time) - 1]",
            "  let c1_at[checks] = c1_now",
            "  let c1_move = 1",
            f"  if checks ge {span}",
            f"    let c1_move = abs(c1_now - c1_at[checks - {span}])",
            "  end",
            "  let checks = checks + 1",
            "  echo settling halt $&checks",
            "  print next offset previous c1_move lc_now",
            f"  if abs(offset - previous) < {SETTLE_MOVE:g} and c1_move < {settling_c1_move():.4e} "
            f"and lc_now > {half:g}",
            "    break",
            "  end",
            "  let previous = offset",
            f"  let next = next + {SETTLE_INTERVAL:.6e}",
            "  delete all",
            "  stop when time > $&next",
            "  resume",
            "end",
            f"wrdata {name}.txt {' '.join(vectors)}", "quit"]


def source_offsets(source_edges, fb_edges, end):
    """Feedback offsets against the reference source edges before end, for the settling run's stop check."""
    source_edges = np.asarray(source_edges, dtype=float)
    _, offsets = measure.phase_offsets(source_edges[(source_edges > RELEASE) & (source_edges < end)], fb_edges)
    return offsets


@dataclass
class PresetRun:
    data: dict
    result: measure.LockResult
    ref_used: np.ndarray
    offsets: np.ndarray
    ref_rise: np.ndarray
    fb_rise: np.ndarray
    ref_source: np.ndarray
    judged_end: float
    f_out: float
    c1_slope: float
    wall: float


def divided_lag(ref4_rises, fb4_rises, after):
    """Time from the last divided feedback rise to the first divided reference rise at or after a time."""
    ref4_rises, fb4_rises = (np.sort(np.asarray(rises, dtype=float)) for rises in (ref4_rises, fb4_rises))
    later = ref4_rises[ref4_rises >= after]
    if later.size == 0:
        raise measure.MeasureError(f"no divided reference rise after {after * 1e9:.1f} ns")
    before = fb4_rises[fb4_rises <= later[0]]
    if before.size == 0:
        raise measure.MeasureError(f"no divided feedback rise before {later[0] * 1e9:.1f} ns")
    return float(later[0] - before[-1])


def dropped_edges(lag, target, period=PERIOD, ratio=DIVIDED):
    """Leading reference edges to leave out so that a divided lag comes to target, each adding a period."""
    if not (np.isfinite(lag) and np.isfinite(target)) or not 0 <= target < ratio * period:
        raise measure.MeasureError(f"a divided lag of {target * 1e9:.2f} ns lies outside one divided period")
    return int(round((target - lag) / period)) % ratio


def divided_start(folder, includes, vdd, band, code, psel, initial, ref_edges, lag_periods, name, label):
    """Reference edges whose divided rise comes lag_periods periods and LATE after the divided feedback's.

    The probe holds preset and the pumps off past release, so both dividers run freely. Each
    leading reference edge left out moves every divided reference rise one period later.
    """
    print(f"running {label} divided phase probe ...", flush=True)
    probe = f"{name}_probe"
    stimulus = loop_lock.Stimulus(ref_rises=list(ref_edges[ref_edges < ACQ4_PROBE]), release=ACQ4_PROBE,
                                  enable=ACQ4_PROBE, stop=ACQ4_PROBE)
    spice.run(loop_lock.deck(includes, vdd, band, code, psel, stimulus, initial, DIVIDED_VECTORS, probe,
                             f"Divided phase probe, band {band}", loop_lock.MAX_STEP, acq4=True), folder, probe)
    data = spice.read_wrdata(Path(folder) / f"{probe}.txt")
    lag = divided_lag(loop_lock.rising_edges(data, "v(xpll.ref4)", vdd, probe),
                      loop_lock.rising_edges(data, "v(fb4)", vdd, probe), RELEASE)
    drop = dropped_edges(lag, lag_periods * PERIOD + LATE)
    print(f"divided lag at release {lag * 1e9:.2f} ns, so {drop} leading reference edges are left out")
    return ref_edges[drop:]


def run_from_preset(folder, includes, vdd, band, code, psel, stop, name, label, settling=False, step_at=None,
                    acq4_lag=None):
    """Lock from the preset level with the reference LATE behind the feedback at release.

    Lock is judged over the HOLD before the run's end, or before the first reference edge
    moved by a step at step_at. The output frequency is read at ph0, or from the feedback
    times 8 in the settling run, whose behavioural ring runs at the divided rate. The settling
    run ends itself once its offset is still (settling_control). acq4_lag, when given, runs
    with acq4 high and the divided reference that many periods and LATE behind.
    """
    folder = Path(folder)
    acq4 = acq4_lag is not None
    level = PRESETS[psel] * vdd
    bias = loop_lock.bias_point(folder, includes, vdd, level, f"{name}_bias", band, code, psel, preset=True,
                                acq4=acq4)
    initial = loop_lock.initial_state(bias, level, level, vdd)

    # Find the feedback phase at release, with the reference held low
    print(f"running {label} preset phase ...", flush=True)
    stimulus = loop_lock.Stimulus(ref_rises=[], release=RELEASE, enable=RELEASE, stop=RELEASE)
    step = SETTLING_STEP if settling else loop_lock.MAX_STEP
    spice.run(loop_lock.deck(includes, vdd, band, code, psel, stimulus, initial, ["v(xpll.fb)"],
                             f"{name}_preset", f"Closed loop preset, band {band}", step, acq4=acq4),
              folder, f"{name}_preset")
    data = spice.read_wrdata(folder / f"{name}_preset.txt")
    fb_edges = loop_lock.rising_edges(data, "v(xpll.fb)", vdd, f"{name}_preset")
    if fb_edges.size == 0:
        raise measure.MeasureError(f"{label}: the divider gave no edge before release")

    # Reference edges, with the step's moved
    ref_edges = reference_edges(float(fb_edges[-1]), stop)
    if acq4:
        ref_edges = divided_start(folder, includes, vdd, band, code, psel, initial, ref_edges, acq4_lag, name,
                                  label)
    step_edge = None
    if step_at is not None:
        moved = ref_edges >= step_at
        if not np.any(moved):
            raise measure.MeasureError(f"{label}: no reference edge after the step time")
        step_edge = float(ref_edges[moved][0])
        ref_edges = np.where(moved, ref_edges + STEP_S, ref_edges)

    # Closed loop
    print(f"running {label} ...", flush=True)
    started = time.monotonic()
    stimulus = loop_lock.Stimulus(ref_rises=list(ref_edges), release=RELEASE, enable=RELEASE, stop=stop)
    vectors = VECTORS + [REF_SOURCE] if settling else VECTORS
    if acq4:
        vectors = vectors + DIVIDED_VECTORS
    control = settling_control(ref_edges, vectors, name, vdd) if settling else None
    spice.run(loop_lock.deck(includes, vdd, band, code, psel, stimulus, initial, vectors, name,
                             f"Closed loop, band {band}", step, control, acq4=acq4), folder, name)
    wall = time.monotonic() - started
    data = spice.read_wrdata(folder / f"{name}.txt")
    t = data["time"]
    end = float(t[-1]) if step_edge is None else step_edge
    if end - HOLD < RELEASE:
        raise measure.MeasureError(f"{label}: the run ends {end * 1e9:.0f} ns, before a hold window after release")

    # Phase offsets after release and before any moved edge
    ref_rise = loop_lock.rising_edges(data, "v(ref)", vdd, name)
    fb_rise = loop_lock.rising_edges(data, "v(xpll.fb)", vdd, name)
    plain = ref_rise[(ref_rise > RELEASE) & (ref_rise < end)]
    ref_used, offsets = measure.phase_offsets(plain, fb_rise)

    # Output frequency over the hold window, and lock from release on
    window = (t >= end - HOLD) & (t <= end)
    output, scale = ("v(xpll.fb)", DIVIDE) if settling else ("v(ph0)", 1)
    edges = measure.crossings(t[window], data[output][window], vdd / 2, "rise")
    f_out = scale * measure.frequency(t[window], data[output][window], vdd / 2, int(edges.size - 1))
    after = (t >= RELEASE) & (t <= end)
    result = measure.lock_decision(ref_used, offsets, t[after], data["v(lc)"][after], vdd, f_out,
                                   TARGET_HZ, end, hold=HOLD, band=BAND_PS)
    slope = node_drift(ref_used, t, data["v(xpll.xfilter.zero)"], end - HOLD, end)
    return PresetRun(data, result, ref_used, offsets, ref_rise, fb_rise, ref_edges, end, f_out, slope, wall)


def preset_lines(run, prefix):
    """Lock figures of a run from preset, each name prefixed."""
    result = run.result
    lines = [f"{prefix}initial_offset_ns = {run.offsets[0] * 1e9:.2f}",
             f"{prefix}handovers = {result.handovers}",
             f"{prefix}worst_deviation_ps = {result.worst_deviation * 1e12:.1f}",
             f"{prefix}fout_mhz = {run.f_out / 1e6:.3f}",
             f"{prefix}final_offset_ps = {result.final_offset * 1e12:.1f}",
             f"{prefix}c1_drift_mv = {run.c1_slope * HOLD * 1e3:.3f}",
             f"{prefix}c1_tail_ps = {tail_offset(run.c1_slope) * 1e12:.1f}"]
    if result.locked:
        lock_time = settle_time(run.ref_used, run.offsets, result.final_offset, BAND_PS, RELEASE)
        lines.append(f"{prefix}lock_time_ns = {lock_time * 1e9:.0f}")
    lines.append(f"{prefix}ngspice_wall_s = {run.wall:.0f}")
    return lines


@dataclass
class Model:
    params: loop_params.LoopParams
    band: int
    code: int
    vctrl: float


@dataclass
class StepFigures:
    comparison: compare.Comparison
    vctrl_change: float
    correction: Correction


def step_figures(reference, feedback, time_s, vctrl, model, folder, corner):
    """Compare a transistor step response with the model's from its own lock point, and judge its sign.

    reference and feedback are the transistor run's rises from a few plain cycles before the
    step. The vctrl change is its mean over ten cycles from where the first moved edge would
    have come, against the five cycles before.
    """
    reference, feedback = np.asarray(reference, dtype=float), np.asarray(feedback, dtype=float)
    index = compare.step_index(reference, STEP_S)
    cycles = reference.size - index - 1
    model_reference, model_feedback = compare.model_edges(model.params, model.band, model.code, DIVIDE,
                                                          model.vctrl, STEP_S, index, cycles + 1)
    outcome = compare.compare((reference, feedback), (model_reference, model_feedback), STEP_S, cycles)
    at = reference[index] - STEP_S - PERIOD / 2
    change = level_change(time_s, vctrl, at, STATIC_CYCLES * PERIOD, PLAIN_CYCLES * PERIOD)
    right = step_correction(outcome.first.movement_s, STEP_S, change)
    np.savez(Path(folder) / "step_response.npz", transistor_s=outcome.first.movement_s,
             model_s=outcome.second.movement_s, period_s=PERIOD, step_s=STEP_S, corner=corner,
             band=model.band, code=model.code)
    return StepFigures(outcome, change, right)


def step_lines(figures, prefix):
    outcome = figures.comparison
    return [f"{prefix}step_cycles = {outcome.first.movement_s.size}",
            f"{prefix}step_peak_ps = {np.max(outcome.first.movement_s) * 1e12:.1f}",
            f"{prefix}step_model_peak_ps = {np.max(outcome.second.movement_s) * 1e12:.1f}",
            f"{prefix}step_worst_cycle = {outcome.worst_cycle}",
            f"{prefix}step_vctrl_change_mv = {figures.vctrl_change * 1e3:.3f}",
            f"{prefix}step_lag_first_ps = {figures.correction.start * 1e12:.1f}",
            f"{prefix}step_lag_last_ps = {figures.correction.end * 1e12:.1f}",
            f"{prefix}step_correction_right = {int(figures.correction.right)}",
            f"model_step_error_pct = {outcome.error_pct:.2f}"]


@dataclass
class Outcome:
    locked: bool
    lock_reason: str
    static: float
    drift: float
    static_valid: bool
    static_reason: str
    lines: list


def run_whole(folder, includes, vdd, chosen, name="whole"):
    """The whole transistor loop from preset, stepped after its lock window."""
    return run_from_preset(folder, includes, vdd, chosen.band, pump_bits(chosen.code), chosen.psel, WHOLE_STOP,
                           name, "whole transistor loop", step_at=WHOLE_STEP)


def whole_loop(folder, run, vdd, band, model, corner):
    """Power in lock, the static error and the step of the whole transistor loop from preset."""
    t = run.data["time"]
    end = run.judged_end
    power = average_power(t, run.data["i(vsupply)"], vdd, end - HOLD, end)
    np.savez(Path(folder) / "loop_lock.npz", time=t, vctrl=run.data["v(vctrl)"], lc=run.data["v(lc)"],
             c1=run.data["v(xpll.xfilter.zero)"], ref_edges=run.ref_used, offsets=run.offsets, release=RELEASE,
             final_offset=run.result.final_offset, band=band, step_time=end)

    # Static error over the last plain cycles, where C1 must be still
    static = static_offset(run.offsets, STATIC_CYCLES)
    drift = static_drift(run.offsets, STATIC_CYCLES)
    still = abs(tail_offset(run.c1_slope)) <= TAIL_LIMIT

    # Step against the model
    reference = run.ref_rise[run.ref_rise >= end - (PLAIN_CYCLES + 0.5) * PERIOD]
    feedback = run.fb_rise[run.fb_rise >= reference[0] - PERIOD / 2]
    steps = step_figures(reference, feedback, t, run.data["v(vctrl)"], model, folder, corner)

    lines = ["run whole_*, handovers, power_mw: every block on transistors, from preset with the reference "
             f"6 ns late, judged over the {HOLD * 1e9:.0f} ns before the reference steps 1 ns later at "
             f"{end * 1e9:.0f} ns; power over that window, in lock at 800 MHz with the buffers on their loads"]
    lines += preset_lines(run, "whole_")
    lines += [f"handovers = {run.result.handovers}", f"power_mw = {power * 1e3:.3f}",
              f"whole_c1_still = {int(still)}"]
    lines += ["run whole_step_*, model_step_error_pct, step_correction_right: the whole transistor loop's "
              "response to the 1 ns step after its lock window, against the sampled model started at its own "
              "lock point from this bench's block figures"]
    lines += step_lines(steps, "whole_")
    lines.append(f"step_correction_right = {int(steps.correction.right)}")
    valid = run.result.locked and still and abs(drift) < STATIC_DRIFT_LIMIT
    reason = ("the whole loop did not lock, its C1 node was not still, or its offset drifted "
              f"{STATIC_DRIFT_LIMIT * 1e12:.0f} ps or more over the last {STATIC_CYCLES} cycles before the step")
    return Outcome(run.result.locked, "the whole transistor loop from preset locked with a hand-over before the step",
                   static, drift, valid, reason, lines)


def run_acq4(folder, includes, vdd, chosen, lag_periods, name="acq4"):
    """The whole transistor loop from preset with acq4 high, unstepped."""
    return run_from_preset(folder, includes, vdd, chosen.band, pump_bits(chosen.code), chosen.psel, ACQ4_STOP,
                           name, "whole transistor loop in the divided mode", acq4_lag=lag_periods)


def divided_loop(folder, run, vdd, band):
    """Start lag, hand-overs, lock time, power and static error of the divided-mode loop from preset."""
    t = run.data["time"]
    end = run.judged_end
    power = average_power(t, run.data["i(vsupply)"], vdd, end - HOLD, end)
    lag = divided_lag(loop_lock.rising_edges(run.data, "v(xpll.ref4)", vdd, "acq4"),
                      loop_lock.rising_edges(run.data, "v(fb4)", vdd, "acq4"), RELEASE)
    np.savez(Path(folder) / "loop_lock_acq4.npz", time=t, vctrl=run.data["v(vctrl)"], lc=run.data["v(lc)"],
             c1=run.data["v(xpll.xfilter.zero)"], filtered=run.data["v(xpll.xrange.filtered)"],
             ref_edges=run.ref_used, offsets=run.offsets, release=RELEASE,
             final_offset=run.result.final_offset, band=band, stop=end)

    # Hand-overs to fine mode and back, from release
    after = t >= RELEASE
    entered = measure.crossings(t[after], run.data["v(lc)"][after], vdd / 2, "rise") - RELEASE
    left = measure.crossings(t[after], run.data["v(lc)"][after], vdd / 2, "fall") - RELEASE

    static = static_offset(run.offsets, STATIC_CYCLES)
    drift = static_drift(run.offsets, STATIC_CYCLES)
    still = abs(tail_offset(run.c1_slope)) <= TAIL_LIMIT
    lines = [f"run acq4_*: every block on transistors with acq4 high, from preset with the divided reference "
             f"{lag * 1e9:.2f} ns behind the divided feedback at release, judged over the {HOLD * 1e9:.0f} ns "
             f"before {end * 1e9:.0f} ns; power over that window, with the buffers on their loads",
             f"acq4_start_lag_ns = {lag * 1e9:.2f}",
             f"acq4_start_lag_periods = {lag / PERIOD:.2f}"]
    lines += preset_lines(run, "acq4_")
    if entered.size:
        lines.append(f"acq4_fine_entered_ns = {entered[0] * 1e9:.0f}")
    lines += [f"acq4_fine_left = {left.size}", f"acq4_power_mw = {power * 1e3:.3f}", f"acq4_c1_still = {int(still)}"]
    valid = run.result.locked and still and abs(drift) < STATIC_DRIFT_LIMIT
    reason = ("the divided-mode loop did not lock, its C1 node was not still, or its offset drifted "
              f"{STATIC_DRIFT_LIMIT * 1e12:.0f} ps or more over the last {STATIC_CYCLES} cycles")
    return Outcome(run.result.locked, "the whole transistor loop in the divided mode locked from preset with a "
                   "hand-over", static, drift, valid, reason, lines)


@dataclass
class TwoRuns:
    settling: PresetRun
    locked: loop_lock.LockedRun
    offset: float
    v_c1: float
    v_range: float
    stepped: loop_lock.LockedRun = None


def run_two(folder, includes, vdd, chosen):
    """Settle with the fitted oscillator, then two transistor runs started in lock from there.

    The start-up passes of the transistor runs go beside the settling run. They start the range
    node at its fine-mode level with the pumps off. The plain run and the step run then go side
    by side from the same start-up, because the plain cycles that the static error needs would
    otherwise delay the step and its response.
    """
    code = pump_bits(chosen.code)
    with ThreadPoolExecutor(max_workers=1) as pool:
        pending = pool.submit(run_from_preset, folder, settling_includes(folder, *chosen.curve), vdd, chosen.band,
                              code, chosen.psel, settling_stop(), "settling", "settling run", True)
        start = loop_lock.start_up(folder, includes, vdd, chosen.band, code, chosen.v_lock,
                                   loop_lock.RANGE_LOCKED * vdd, chosen.local_gain, "locked")
        settling = pending.result()

    # Hand over the settled offset and range node
    t = settling.data["time"]
    end = settling.judged_end
    _, c1 = sampled_before(settling.ref_used, t, settling.data["v(xpll.xfilter.zero)"], end - HOLD, end)
    _, node = sampled_before(settling.ref_used, t, settling.data["v(xpll.xrange.filtered)"], end - HOLD, end)
    v_c1, v_range = float(np.mean(c1)), float(np.mean(node))
    offset = static_offset(settling.offsets, STATIC_CYCLES)

    # Plain run and step run from the settled state
    common = dict(offset=offset, v_range=v_range, step_s=STEP_S, response_s=RESPONSE_S, start=start)
    with ThreadPoolExecutor(max_workers=1) as pool:
        pending = pool.submit(loop_lock.run_locked, folder, includes, vdd, chosen.band, code, start.v_vctrl,
                              name="locked", plain=PLAIN, respond=False, vectors=loop_lock.VECTORS + [OUTPUT],
                              **common)
        stepped = loop_lock.run_locked(folder, includes, vdd, chosen.band, code, start.v_vctrl, name="locked_step",
                                       plain=STEP_PLAIN, **common)
        run = pending.result()
    return TwoRuns(settling, run, offset, v_c1, v_range, stepped)


def two_runs(folder, runs, vdd, model, corner, gain):
    """Settling and hand-over figures, and the power, static error, reference spur and step of the
    transistor runs, with gain the oscillator's in Hz/V at the lock point."""
    folder = Path(folder)
    settling = runs.settling
    end = settling.judged_end
    tail = tail_offset(settling.c1_slope)
    move = offset_move(source_offsets(settling.ref_source, settling.fb_rise, end))
    settled = settling.result.locked and abs(tail) <= TAIL_LIMIT and abs(move) < SETTLE_MOVE
    lines = ["run settling_*: behavioural oscillator fitted to this bench's tuning curve, driving the phase "
             "outputs directly, behavioural dividers with the transistor output driver of div678, every other "
             "block on transistors, from preset with the reference 6 ns late, until its offset moves less than "
             "0.5 ps over five cycles and its C1 node is still"]
    lines += preset_lines(settling, "settling_")
    lines += [f"settling_end_ns = {end * 1e9:.0f}",
              f"settling_move_ps = {move * 1e12:.2f}",
              f"settling_locked = {int(settling.result.locked)}",
              f"settling_c1_v = {runs.v_c1:.5f}",
              f"settling_range_node_v = {runs.v_range:.4f}",
              f"settled = {int(settled)}"]

    # Start-up shared by both transistor runs
    run = runs.locked
    start = run.start
    mean, worst = charge_change(start.ring_charges, start.end_charges)
    lines += ["run locked_startup_passes, locked_ring_mhz, locked_plate_charge_*: the oscillator alone on its "
              f"converters and loads for {loop_lock.CHARGE_STOP * 1e9:.0f} ns at the band curve's lock estimate, "
              "then the start-up passes of both transistor runs from its plate charges; the charge figures are "
              "the oscillator run's plate charges less those at the end of the accepted pass, mean and largest",
              f"locked_ring_mhz = {start.ring_hz / 1e6:.3f}",
              f"locked_startup_passes = {start.passes}",
              f"locked_plate_charge_mean_mv = {mean * 1e3:.2f}",
              f"locked_plate_charge_worst_mv = {worst * 1e3:.2f}"]

    # Plain cycles of the plain run, which ends after them
    cycles = plain_cycles(run, stepped=False)
    counts = ten_cycles(run.ref_rises, run.fb_rises, run.lock_start, cycles)
    counts_right = counts.ref_count == cycles and counts.fb_count == cycles
    static = static_offset(counts.offsets, STATIC_CYCLES)
    drift = static_drift(counts.offsets, STATIC_CYCLES)
    lines += ["run locked_fit_error_mv, locked_plain_cycles, locked_ref_rises, locked_fb_rises, "
              "locked_first_offset_ps, locked_offset_change_ps: the plain run, transistors alone, started in lock "
              "from the settling run's phase offset and range detector node at the vctrl where the transistor "
              "oscillator runs within 20 ppm of 800 MHz with its band plates charged; "
              f"{PLAIN.least} plain cycles, or {PLAIN.chunk} more at a time up to {PLAIN.most} while the offset "
              f"drifts {PLAIN.accept * 1e12:.1f} ps or more over the last {PLAIN.chunk}, and no step",
              f"locked_fit_error_mv = {(run.v_lock - runs.v_c1) * 1e3:.2f}",
              f"locked_plain_cycles = {cycles}",
              f"locked_ref_rises = {counts.ref_count}",
              f"locked_fb_rises = {counts.fb_count}",
              f"locked_first_offset_ps = {counts.offsets[0] * 1e12:.1f}",
              f"locked_offset_change_ps = {(counts.offsets[-1] - counts.offsets[0]) * 1e12:.1f}"]

    # Step run from the same start-up
    stepped = runs.stepped
    step_cycles = plain_cycles(stepped)
    step_counts = ten_cycles(stepped.ref_rises, stepped.fb_rises, stepped.lock_start, step_cycles)
    step_counts_right = step_counts.ref_count == step_cycles and step_counts.fb_count == step_cycles
    first = stepped.lock_start - PERIOD / 2
    steps = step_figures(stepped.ref_rises[stepped.ref_rises >= first], stepped.fb_rises[stepped.fb_rises >= first],
                         stepped.data["time"], stepped.data["v(vctrl)"], model, folder, corner)
    shift = baseline_shift(step_counts.offsets, static)
    lines += ["run locked_step_*, model_step_error_pct, step_correction_right: the step run, started as the plain "
              f"run from the same start-up; {STEP_PLAIN.least} plain cycles, then the reference steps 1 ns later "
              "and the response is compared with the sampled model started at its own lock point from this "
              "bench's block figures; the baseline shift is the mean offset of the "
              f"{compare.BEFORE_CYCLES} cycles before the step less the plain run's static offset",
              f"locked_step_plain_cycles = {step_cycles}",
              f"locked_step_ref_rises = {step_counts.ref_count}",
              f"locked_step_fb_rises = {step_counts.fb_count}",
              f"locked_step_baseline_shift_ps = {shift * 1e12:.1f}"]
    lines += step_lines(steps, "locked_")
    lines.append(f"step_correction_right = {int(steps.correction.right)}")

    # Power over the plain cycles, in lock at 800 MHz with the buffers on their loads
    power = average_power(run.data["time"], run.data["i(vsupply)"], vdd, max(run.lock_start, run.step_time - HOLD),
                          run.step_time)
    lines += ["run power_mw: the plain run, over its plain cycles, at most the last "
              f"{HOLD * 1e9:.0f} ns, with the buffers on their loads",
              f"power_mw = {power * 1e3:.3f}"]

    # Reference spur of the plain run's output, and the spur that the vctrl ripple predicts
    spur = plain_spur(run, gain)
    lines += [f"run ref_spur_*: the plain run's ph0, the converter output on its load, over its last {SPUR_CYCLES} "
              f"reference periods ({spur.start * 1e9:.1f} to {spur.stop * 1e9:.1f} ns) under a Hann window; each "
              "sideband 100 MHz from the 800 MHz carrier against it, the worse as ref_spur_dbc, and the "
              "narrow-band FM sideband of vctrl's 100 MHz line at the band curve's gain at the lock point",
              f"ref_spur_lower_dbc = {spur.spur.lower_dbc:.2f}",
              f"ref_spur_upper_dbc = {spur.spur.upper_dbc:.2f}",
              f"ref_spur_dbc = {spur.spur.worst_dbc:.2f}",
              f"ref_spur_carrier_v = {spur.spur.carrier:.4f}",
              f"ref_spur_vctrl_ripple_uv = {spur.ripple * 1e6:.2f}",
              f"ref_spur_kvco_mhz_per_v = {gain / 1e6:.1f}",
              f"ref_spur_predicted_dbc = {spur.predicted_dbc:.2f}"]
    np.savez(folder / "locked_run.npz", ref=run.ref_rises, fb=run.fb_rises, time=run.data["time"],
             vctrl=run.data["v(vctrl)"], output=run.data[OUTPUT], lock_start=run.lock_start,
             step_time=run.step_time)
    np.savez(folder / "locked_step_run.npz", ref=stepped.ref_rises, fb=stepped.fb_rises, time=stepped.data["time"],
             vctrl=stepped.data["v(vctrl)"], lock_start=stepped.lock_start, step_time=stepped.step_time)

    locked = settled and counts_right and step_counts_right and steps.correction.right
    valid = settled and counts_right and abs(drift) < STATIC_DRIFT_LIMIT
    reason = ("the settling run did not settle, the plain run's cycles counted wrong, or its offset drifted "
              f"{STATIC_DRIFT_LIMIT * 1e12:.0f} ps or more over the last {STATIC_CYCLES} plain cycles")
    lock_reason = ("the settling run locked with a hand-over, a still C1 node and a still offset, the plain run "
                   "and the step run counted one feedback rise in each plain cycle, and the step run corrected "
                   "the step with the right sign")
    return Outcome(locked, lock_reason, static, drift, valid, reason, lines)


def charge_change(first, last):
    """Mean and largest of first less last over the plates, which both must name."""
    if not isinstance(first, dict) or not isinstance(last, dict) or set(first) != set(last):
        raise measure.MeasureError("the plate charges of the two runs name different plates")
    if not first:
        return 0.0, 0.0
    change = np.array([first[plate] - last[plate] for plate in sorted(first)], dtype=float)
    if not np.all(np.isfinite(change)):
        raise measure.MeasureError("a plate charge is not finite")
    return float(np.mean(change)), float(change[np.argmax(np.abs(change))])


@dataclass
class SpurFigures:
    spur: measure.Spur
    start: float
    stop: float
    ripple: float
    predicted_dbc: float


def plain_spur(run, gain, cycles=SPUR_CYCLES):
    """Reference spur of the plain run's output over its last cycles, and the spur that its vctrl
    line at the reference frequency predicts through the oscillator gain gain in Hz/V."""
    time_s = run.data["time"]
    stop = float(time_s[-1])
    start = stop - cycles * PERIOD
    if start < run.lock_start:
        raise measure.MeasureError(f"the plain run holds fewer than {cycles} reference periods in lock")
    spur = measure.reference_spur(time_s, run.data.get(OUTPUT), stop, cycles, REFERENCE_HZ, DIVIDE)
    ripple = measure.reference_ripple(time_s, run.data.get("v(vctrl)"), stop, cycles, REFERENCE_HZ)
    return SpurFigures(spur, start, stop, ripple, measure.ripple_spur_dbc(gain, ripple, REFERENCE_HZ))


def baseline_shift(offsets, static, before=compare.BEFORE_CYCLES):
    """Mean of the last offsets before a step less the static offset of the longer plain run."""
    (offsets,) = measure._series(offsets, names=("offsets",))
    static = measure._scalar(static, "static offset")
    if offsets.size < before:
        raise measure.MeasureError(f"{offsets.size} offsets before the step, {before} needed")
    return float(np.mean(offsets[-before:]) - static)


def plain_cycles(run, stepped=True):
    """Plain cycles of a run started in lock, as it printed them and as its reference rises show.

    A run with a step must step after exactly those cycles. A run without one must end after
    them, with every reference period plain.
    """
    if run.plain is None:
        raise loop_lock.LockError("the run started in lock gave no count of plain cycles")
    reference = run.ref_rises[run.ref_rises >= run.lock_start - PERIOD / 2]
    if stepped:
        index = compare.step_index(reference, STEP_S)
        if index != run.plain:
            raise loop_lock.LockError(f"the run printed {run.plain} plain cycles, but its reference steps "
                                      f"after {index}")
        return index
    if reference.size != run.plain:
        raise loop_lock.LockError(f"the run printed {run.plain} plain cycles, but it holds {reference.size} "
                                  "reference rises")
    if reference.size > 1 and np.any(np.abs(np.diff(reference) - PERIOD) > STEP_S / 2):
        raise loop_lock.LockError("the plain run's reference is not periodic")
    return int(reference.size)


def main():
    parser = argparse.ArgumentParser(description="closed-loop bench")
    parser.add_argument("--behavioural", default=None,
                        help="comma-separated blocks to keep behavioural, or 'all' (development only)")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS),
                        help="corner of the development files written with --behavioural")
    parser.add_argument("--scheme", default="two-run", choices=["whole", "two-run"],
                        help="the settling run and the run started in lock, or the whole transistor loop")
    parser.add_argument("--acq4-lag", type=int, default=None, metavar="PERIODS",
                        help="with --scheme whole: acq4 high, the divided reference PERIODS reference periods "
                             "and 6 ns behind the divided feedback at release, and no step")
    arguments = parser.parse_args()
    if arguments.acq4_lag is not None and (arguments.scheme != "whole" or not 0 <= arguments.acq4_lag < DIVIDED):
        parser.error(f"--acq4-lag takes 0 to {DIVIDED - 1} periods and --scheme whole")

    folder = spice.work_dir()
    loop_lock.kit_file(loop_lock.KIT_CELLS)

    # Give this bench's runs the first free ngspice slots, since its chain is the longest
    os.environ["SUKVANE_SLOT_PRIORITY"] = "1"
    if arguments.behavioural is not None:
        names = BLOCKS if arguments.behavioural == "all" else [
            name for name in arguments.behavioural.split(",") if name]
        unknown = set(names) - set(BLOCKS)
        if unknown:
            raise SystemExit(f"unknown blocks: {', '.join(sorted(unknown))}")
        sources = development_files(folder, arguments.corner, set(names))
        print("blocks: " + " ".join(f"{block}={'b' if source == 'behavioural' else 't'}"
                                    for block, source in zip(BLOCKS, sources)))
    includes = spice.signoff_includes()
    vdd = spice.corner_vdd()
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in CORNERS:
        raise spice.SpiceError(f"SIGNOFF_CORNER is {corner!r}, not one of {', '.join(CORNERS)}")
    temp = float(os.environ.get("SIGNOFF_TEMP", CORNERS[corner][1]))
    scheme = arguments.scheme

    # Band search on the floor counts, beside the block decks
    started = time.monotonic()
    run_loop = run_whole if scheme == "whole" else run_two
    if arguments.acq4_lag is not None:
        def run_loop(folder, includes, vdd, chosen):
            return run_acq4(folder, includes, vdd, chosen, arguments.acq4_lag)
    with ThreadPoolExecutor(max_workers=3) as pool:
        found = start_search(pool, folder, includes, vdd, spice.bench_jobs())

        # Loop runs from the floor counts' band and code, beside the block decks
        # Search on the sampled loop needs the block figures and has chosen the floor counts'
        # band and code at every corner so far, so the loop runs start at once and run again
        # only where its choice differs. The whole loop takes its preset level from the three
        # preset points, the two runs take theirs from the band's full curve.
        early, guessed = None, None
        if found.guess.code is not None:
            band = found.guess.band
            curve = found.tuning.curves()[band]
            if scheme != "whole":
                curve = band_curve(folder, includes, vdd, band, curve)
            guessed = plan(band, found.guess.code, curve, vdd)
            print(f"loop runs start at band {band}, code {model_bench.code_name(guessed.code)}, preset "
                  f"{PRESETS[guessed.psel] * vdd:.3f} V, before the block figures", flush=True)
            early = pool.submit(run_loop, folder, includes, vdd, guessed)

        # Band, code and the chosen band's curve from the block figures
        figures, commit, result = model_result(found, vdd, corner, temp)
        curves = found.tuning.curves()
        if guessed is not None and scheme != "whole" and guessed.band == result.band:
            curve = guessed.curve
        else:
            curve = band_curve(folder, includes, vdd, result.band, curves[result.band])
        curves[result.band] = curve
        chosen = plan(result.band, result.code, curve, vdd)
        band, code = chosen.band, pump_bits(chosen.code)
        print(f"block and tuning runs wall {time.monotonic() - started:.0f} s")
        arrival = pool.submit(loop_lock.bias_start, folder, includes, vdd, chosen.v_lock, "bias_start", band, code)

        params = model_bench.build_params(figures, curves, vdd, corner, temp, commit)
        for level, frequency in zip(*curve):
            print(f"band {band} at {level:.3f} V: {frequency / 1e6:.1f} MHz")
        gain = search_gain(*curve, vdd)
        v_model = SampledLoop(params).curves[band].solve(TARGET_HZ)
        if v_model is None:
            raise measure.MeasureError(f"the model's band {band} never reaches {TARGET_HZ / 1e6:.0f} MHz")
        model = Model(params, band, chosen.code, float(v_model))
        print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
        print(f"kvco_over_f_per_v = {gain / TARGET_HZ:.3f}")
        print(f"band = {band}")
        print(f"pump_code = {code[0]}{code[1]}")
        print(f"vlock_estimate_v = {chosen.v_lock:.3f}")
        print(f"model_vlock_v = {v_model:.4f}")
        print(f"preset_vctrl_v = {PRESETS[chosen.psel] * vdd:.3f}")

        # Loop runs at the chosen band, code and preset level
        # A run from another choice writes the same files, so it must end before the runs again.
        if early is not None and guessed.key() == chosen.key():
            runs = early.result()
        else:
            if early is not None:
                print(f"search on the sampled loop chose band {band}, code {model_bench.code_name(chosen.code)}, "
                      f"preset {PRESETS[chosen.psel] * vdd:.3f} V, so the loop runs again", flush=True)
                early.exception()
            runs = run_loop(folder, includes, vdd, chosen)
        arrived = arrival.result()
    print(f"loop_runs_wall_s = {time.monotonic() - started:.0f}")
    print("run bias_start_ns: bias_gen, pumps, filter, range detector and vco_ctrl from a 100 ns supply ramp")
    print(f"bias_start_ns = {arrived * 1e9:.0f}")
    if arguments.acq4_lag is not None:
        outcome = divided_loop(folder, runs, vdd, band)
    elif scheme == "whole":
        outcome = whole_loop(folder, runs, vdd, band, model, corner)
    else:
        outcome = two_runs(folder, runs, vdd, model, corner, chosen.local_gain)

    for line in outcome.lines:
        print(line)

    # Static phase error, given only from a still offset
    which = ("the whole transistor loop, over the last {} cycles before the step" if scheme == "whole"
             else "the plain run started in lock, over its last {} plain cycles").format(STATIC_CYCLES)
    if arguments.acq4_lag is not None:
        which = f"the divided-mode loop, over its last {STATIC_CYCLES} cycles"
    print(f"run static_phase_error_ps, static_drift_ps: {which}, mean feedback minus reference offset and its "
          "change over them")
    print(f"static_drift_ps = {outcome.drift * 1e12:.2f}")
    if outcome.static_valid:
        print(f"static_phase_error_ps = {abs(outcome.static) * 1e12:.1f}")
    else:
        print(f"static_phase_error_ps is not given, because {outcome.static_reason}")

    # Lock verdict
    print(f"run locked: {outcome.lock_reason}")
    print(f"locked = {int(outcome.locked)}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except (spice.SpiceError, measure.MeasureError, loop_lock.LockError, compare.CompareError,
            loop_params.ParamsError, search.SearchError, model_bench.BenchError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        status = 1
    spice.print_processor_minutes()
    sys.exit(status)
