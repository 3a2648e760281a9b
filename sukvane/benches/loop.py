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

from sukvane import loop_lock, measure, spice

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = ["bias_gen", "pfd_seq", "pfd_pre", "range_det", "cp_coarse", "cp_fine",
          "loop_filter", "vco_ctrl", "ring_core", "phase_buf", "div678", "div4"]
CORNERS = {"tt": (1.8, 27), "ss": (1.71, 125), "ff": (1.89, -40)}

# Oscillator and dividers of the settling run, and the files that stand in for them
# with the fitted ring
BEHAVIOURAL = ["vco_ctrl", "ring_core", "phase_buf", "div678", "div4"]
SETTLING_FILES = ["vco_ctrl.spice", "phase_buf.spice", "div678_passthrough.spice", "div4.spice"]
SETTLING_STEP = 200e-12

REFERENCE_HZ = loop_lock.REFERENCE_HZ
PERIOD = loop_lock.PERIOD
DIVIDE = loop_lock.DIVIDE
TARGET_HZ = REFERENCE_HZ * DIVIDE
LATE = 6e-9
RELEASE = 50e-9

# Whole transistor loop run
# It locks about 220 ns after release at tt, so 1 us leaves over twice the hold window in lock.
# The earlier 1.5 us run, read only up to 1.0 us, gave the same lock decision and power, with a
# worst deviation of 3.8 ps against 1.1 ps, and the run costs a third less.
STOP = 1.0e-6
SETTLE_STOP = 3e-6
EDGE = loop_lock.EDGE
HOLD = 300e-9
BAND_PS = 50e-12
BANDS = range(8)

# Tuning points of the chosen band
CURVE_VCTRL = np.round(np.arange(0.45, 1.3501, 0.1), 2)

# Extra reference lead of the second ten-cycle run
EXTRA = 100e-12

# Still C1 node: the pump current that its drift needs, as a phase offset
# Nominal C1 and fine pump current at code 01, for this estimate only.
C1_FARAD = 25e-12
FINE_AMPERE = 20e-6
TAIL_LIMIT = 10e-12

# Filter preset levels against psel1, psel0
PRESETS = {(0, 0): 1 / 3, (0, 1): 1 / 2, (1, 0): 2 / 3}

# Pump scale against code1, code0, the normalised gain that code 01 is sized for,
# and the deviation from it that a code may leave
PUMP_CODES = {(0, 0): 0.75, (0, 1): 1.0, (1, 0): 1.25, (1, 1): 1.5}
NOMINAL_GAIN = 0.33
CODE_TOLERANCE = 0.15

# Saved vectors of the runs from preset
VECTORS = ["v(ref)", "v(xpll.fb)", "v(vctrl)", "v(xpll.xfilter.zero)", "v(xpll.xrange.filtered)",
           "v(lc)", "v(ph0)", "i(vsupply)"]


def choose_band(mid_rail, target):
    """Band whose mid-rail frequency lies nearest the target, from {band: frequency}."""
    if not mid_rail:
        raise measure.MeasureError("no band was measured")
    for band, frequency in mid_rail.items():
        if not np.isfinite(frequency) or frequency <= 0:
            raise measure.MeasureError(f"band {band} has no valid frequency")
    return min(mid_rail, key=lambda band: abs(np.log(mid_rail[band] / target)))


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


def choose_code(gain, frequency):
    """code1, code0 whose pump scale times Kvco/f lies nearest the nominal normalised gain.

    Raises where even the nearest code leaves that product more than CODE_TOLERANCE off,
    because a clamped code would leave the loop's bandwidth unchecked.
    """
    if not gain > 0 or not frequency > 0:
        raise measure.MeasureError("the oscillator gain and frequency must be positive")
    normalised = gain / frequency
    code = min(PUMP_CODES, key=lambda key: abs(PUMP_CODES[key] * normalised / NOMINAL_GAIN - 1))
    deviation = PUMP_CODES[code] * normalised / NOMINAL_GAIN - 1
    if abs(deviation) > CODE_TOLERANCE:
        wanted = NOMINAL_GAIN / normalised
        raise measure.MeasureError(
            f"Kvco/f of {normalised:.3f} /V wants a pump scale of {wanted:.2f}, outside the codes' "
            f"{min(PUMP_CODES.values()):g} to {max(PUMP_CODES.values()):g} within "
            f"{CODE_TOLERANCE * 100:.0f}%")
    return code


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


def mean_difference(time_a, value_a, time_b, value_b, start, stop, points=1000):
    """Mean of b minus a over [start, stop], on a common grid."""
    time_a, value_a = measure._time_value(time_a, value_a)
    time_b, value_b = measure._time_value(time_b, value_b)
    if not stop > start or start < max(time_a[0], time_b[0]) or stop > min(time_a[-1], time_b[-1]):
        raise measure.MeasureError("the window lies outside one of the runs")
    grid = np.linspace(start, stop, points)
    return float(np.mean(np.interp(grid, time_b, value_b) - np.interp(grid, time_a, value_a)))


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


def search_band(frequency_at, target):
    """Band by successive approximation at mid-rail, then the nearer of it and its neighbour across the target."""
    band = 0
    for bit in (4, 2, 1):
        if frequency_at(band | bit) <= target:
            band |= bit
    neighbour = band + 1 if frequency_at(band) < target else band - 1
    if 0 <= neighbour <= max(BANDS):
        band = choose_band({band: frequency_at(band), neighbour: frequency_at(neighbour)}, target)
    return band


def tuning(folder, includes, vdd):
    """Find the band at mid-rail, then measure its tuning curve over the window."""
    from sukvane import vco_curve

    mid_rail = {}

    def frequency_at(band):
        if band not in mid_rail:
            curve = vco_curve.measure_curves(folder, includes, vdd, [band], [vdd / 2], name="loop_mid")
            mid_rail[band] = float(curve[band][1][0])
        return mid_rail[band]

    band = search_band(frequency_at, TARGET_HZ)
    curve = vco_curve.measure_curves(folder, includes, vdd, [band], CURVE_VCTRL, name="loop_band")[band]
    return band, curve


@dataclass
class PresetRun:
    data: dict
    result: measure.LockResult
    ref_used: np.ndarray
    offsets: np.ndarray
    f_out: float
    c1_slope: float
    wall: float


def run_from_preset(folder, includes, vdd, band, code, psel, stop, name, label, settling=False):
    """Lock from the preset level with the reference LATE behind the feedback at release.

    The output frequency is read at ph0, or from the feedback times 8 in the settling run,
    whose behavioural ring runs at the divided rate.
    """
    folder = Path(folder)
    level = PRESETS[psel] * vdd
    bias = loop_lock.bias_point(folder, includes, vdd, level, f"{name}_bias", band, code, psel, preset=True)
    initial = loop_lock.initial_state(bias, level, level, vdd)

    # Find the feedback phase at release, with the reference held low
    print(f"running {label} preset phase ...", flush=True)
    stimulus = loop_lock.Stimulus(ref_rises=[], release=RELEASE, enable=RELEASE, stop=RELEASE)
    step = SETTLING_STEP if settling else loop_lock.MAX_STEP
    spice.run(loop_lock.deck(includes, vdd, band, code, psel, stimulus, initial, ["v(xpll.fb)"],
                             f"{name}_preset", f"Closed loop preset, band {band}", step), folder, f"{name}_preset")
    data = spice.read_wrdata(folder / f"{name}_preset.txt")
    fb_edges = loop_lock.rising_edges(data, "v(xpll.fb)", vdd, f"{name}_preset")
    if fb_edges.size == 0:
        raise measure.MeasureError(f"{label}: the divider gave no edge before release")

    # Closed loop
    print(f"running {label} ...", flush=True)
    started = time.monotonic()
    stimulus = loop_lock.Stimulus(ref_rises=list(reference_edges(float(fb_edges[-1]), stop)),
                                  release=RELEASE, enable=RELEASE, stop=stop)
    spice.run(loop_lock.deck(includes, vdd, band, code, psel, stimulus, initial, VECTORS, name,
                             f"Closed loop, band {band}", step), folder, name)
    wall = time.monotonic() - started
    data = spice.read_wrdata(folder / f"{name}.txt")
    t = data["time"]
    t_end = float(t[-1])

    # Phase offsets after release
    ref_rise = loop_lock.rising_edges(data, "v(ref)", vdd, name)
    fb_rise = loop_lock.rising_edges(data, "v(xpll.fb)", vdd, name)
    ref_used, offsets = measure.phase_offsets(ref_rise[ref_rise > RELEASE], fb_rise)

    # Output frequency over the hold window, and lock from release on
    window = t >= t_end - HOLD
    output, scale = ("v(xpll.fb)", DIVIDE) if settling else ("v(ph0)", 1)
    edges = measure.crossings(t[window], data[output][window], vdd / 2, "rise")
    f_out = scale * measure.frequency(t[window], data[output][window], vdd / 2, int(edges.size - 1))
    after = t >= RELEASE
    result = measure.lock_decision(ref_used, offsets, t[after], data["v(lc)"][after], vdd, f_out,
                                   TARGET_HZ, t_end, hold=HOLD, band=BAND_PS)
    slope = node_drift(ref_used, t, data["v(xpll.xfilter.zero)"], t_end - HOLD, t_end)
    return PresetRun(data, result, ref_used, offsets, f_out, slope, wall)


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
class TwoRun:
    settled: bool
    counts_right: bool
    correction: Correction
    static_offset: float
    lines: list


def two_runs(folder, includes, vdd, band, code, psel, curve, gain):
    """Settle with a behavioural oscillator and dividers, then run ten cycles on transistors from there."""
    folder = Path(folder)

    # Settling run with the fitted oscillator
    settling = run_from_preset(folder, settling_includes(folder, *curve), vdd, band, code, psel,
                               SETTLE_STOP, "settling", "settling run", settling=True)
    t = settling.data["time"]
    t_end = float(t[-1])
    tail = tail_offset(settling.c1_slope)
    settled = settling.result.locked and abs(tail) <= TAIL_LIMIT
    _, c1 = sampled_before(settling.ref_used, t, settling.data["v(xpll.xfilter.zero)"], t_end - HOLD, t_end)
    _, node = sampled_before(settling.ref_used, t, settling.data["v(xpll.xrange.filtered)"], t_end - HOLD, t_end)
    v_c1, v_range = float(np.mean(c1)), float(np.mean(node))
    offset = settling.result.final_offset
    lines = ["run settling_*: behavioural oscillator and dividers fitted to this bench's tuning curve, "
             "every other block on transistors, from preset with the reference 6 ns late"]
    lines += preset_lines(settling, "settling_")
    lines += [f"settling_locked = {int(settling.result.locked)}",
              f"settling_c1_v = {v_c1:.5f}",
              f"settling_range_node_v = {v_range:.4f}",
              f"settled = {int(settled)}"]

    # Ten cycles on transistors from the settled state, then again with the feedback further behind
    cycles = 10
    response = (cycles - 0.5) * PERIOD + 1e-9
    common = dict(offset=offset, v_range=v_range, settle_s=0.0, response_s=response, gain=gain, plates=True)
    plain = loop_lock.run_locked(folder, includes, vdd, band, code, v_c1, name="ten_cycles", **common)
    moved = loop_lock.run_locked(folder, includes, vdd, band, code, v_c1, name="ten_cycles_moved",
                                 step_s=-EXTRA, start=plain.start, **common)
    counts = [ten_cycles(run.ref_rises, run.fb_rises, run.lock_start, cycles) for run in (plain, moved)]
    counts_right = all(count.ref_count == cycles and count.fb_count == cycles for count in counts)
    if counts_right:
        change = mean_difference(plain.data["time"], plain.data["v(vctrl)"], moved.data["time"],
                                 moved.data["v(vctrl)"], plain.lock_start, plain.lock_start + (cycles - 0.5) * PERIOD)
        result = correction(counts[0].offsets, counts[1].offsets, change, EXTRA)
    else:
        result = Correction(float("nan"), float("nan"), float("nan"), False)
    static = static_offset(counts[0].offsets)
    lines += ["run ten_cycles_*: transistors alone, ten reference cycles started in lock from the settling "
              "run's C1 node, range detector node and phase offset, at the vctrl where the transistor "
              "oscillator runs at 800 MHz, with the floating band plates at their level in oscillation; "
              "the moved run starts with the feedback 100 ps further behind",
              f"ten_cycles_fit_error_mv = {(plain.v_lock - v_c1) * 1e3:.2f}",
              f"ten_cycles_ref_rises = {counts[0].ref_count}",
              f"ten_cycles_fb_rises = {counts[0].fb_count}",
              f"ten_cycles_moved_ref_rises = {counts[1].ref_count}",
              f"ten_cycles_moved_fb_rises = {counts[1].fb_count}",
              f"ten_cycles_first_offset_ps = {counts[0].offsets[0] * 1e12:.1f}",
              f"ten_cycles_offset_drift_ps = {(counts[0].offsets[-1] - counts[0].offsets[0]) * 1e12:.1f}",
              f"ten_cycles_extra_lag_first_ps = {result.start * 1e12:.1f}",
              f"ten_cycles_extra_lag_last_ps = {result.end * 1e12:.1f}",
              f"ten_cycles_vctrl_change_mv = {result.vctrl_change * 1e3:.3f}",
              f"ten_cycles_correction_right = {int(result.right)}"]
    np.savez(folder / "ten_cycles.npz", **{f"{key}_{index}": value for index, run in enumerate((plain, moved))
                                           for key, value in (("ref", run.ref_rises), ("fb", run.fb_rises),
                                                              ("time", run.data["time"]),
                                                              ("vctrl", run.data["v(vctrl)"]))})
    return TwoRun(settled, counts_right, result, static, lines)


def whole_loop(folder, includes, vdd, band, code, psel):
    """The whole transistor loop from preset, with power in lock."""
    run = run_from_preset(folder, includes, vdd, band, code, psel, STOP, "loop_waves", "whole transistor loop")
    t = run.data["time"]
    t_end = float(t[-1])
    power = average_power(t, run.data["i(vsupply)"], vdd, t_end - HOLD, t_end)
    np.savez(Path(folder) / "loop_lock.npz", time=t, vctrl=run.data["v(vctrl)"], lc=run.data["v(lc)"],
             c1=run.data["v(xpll.xfilter.zero)"],
             ref_edges=run.ref_used, offsets=run.offsets, release=RELEASE,
             final_offset=run.result.final_offset, band=band)
    lines = ["run whole_*, handovers, power_mw: every block on transistors, from preset with the reference "
             "6 ns late; power over its last 300 ns, in lock at 800 MHz with the buffers on their loads"]
    lines += preset_lines(run, "whole_")
    lines.append(f"handovers = {run.result.handovers}")
    lines.append(f"power_mw = {power * 1e3:.3f}")
    return run, lines


def main():
    parser = argparse.ArgumentParser(description="closed-loop bench")
    parser.add_argument("--behavioural", default=None,
                        help="comma-separated blocks to keep behavioural, or 'all' (development only)")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS),
                        help="corner of the development files written with --behavioural")
    parser.add_argument("--band", type=int, default=None, help="skip band search and use this band")
    parser.add_argument("--code", default=None, choices=["00", "01", "10", "11"],
                        help="pump code instead of the one from the measured gain (development only)")
    parser.add_argument("--scheme", default="auto", choices=["auto", "whole", "two-run", "both"],
                        help="whole loop at tt and two runs elsewhere, or one of them")
    arguments = parser.parse_args()

    folder = spice.work_dir()
    loop_lock.kit_file(loop_lock.KIT_CELLS)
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
    scheme = arguments.scheme
    if scheme == "auto":
        scheme = "both" if corner == "tt" else "two-run"

    # Tuning curve of the band that search picks
    if arguments.band is None:
        band, curve = tuning(folder, includes, vdd)
    else:
        band = arguments.band
        from sukvane import vco_curve
        curve = vco_curve.measure_curves(folder, includes, vdd, [band], CURVE_VCTRL, name="loop_band")[band]
    for level, frequency in zip(*curve):
        print(f"band {band} at {level:.3f} V: {frequency / 1e6:.1f} MHz")
    v_lock = lock_vctrl(*curve, TARGET_HZ)
    gain = search_gain(*curve, vdd)
    local_gain = float(np.interp(v_lock, curve[0][:-1] + np.diff(curve[0]) / 2,
                                 np.diff(curve[1]) / np.diff(curve[0])))
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"kvco_over_f_per_v = {gain / TARGET_HZ:.3f}")
    if arguments.code is None:
        code = choose_code(gain, TARGET_HZ)
    else:
        code = (int(arguments.code[0]), int(arguments.code[1]))
        print(f"pump code {arguments.code} set by hand, not from the measured gain")
    psel = choose_preset(v_lock, vdd)
    print(f"band = {band}")
    print(f"pump_code = {code[0]}{code[1]}")
    print(f"vlock_estimate_v = {v_lock:.3f}")
    print(f"preset_vctrl_v = {PRESETS[psel] * vdd:.3f}")

    # Bias start from a supply ramp, since every loop run starts from the operating point
    arrived = loop_lock.bias_start(folder, includes, vdd, v_lock, "bias_start", band, code)
    print("run bias_start_ns: bias_gen, pumps, filter, range detector and vco_ctrl from a 100 ns supply ramp")
    print(f"bias_start_ns = {arrived * 1e9:.0f}")

    # Whole loop and the two runs side by side
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=2) as pool:
        whole = pool.submit(whole_loop, folder, includes, vdd, band, code, psel) \
            if scheme in ("whole", "both") else None
        two = pool.submit(two_runs, folder, includes, vdd, band, code, psel, curve, local_gain) \
            if scheme in ("two-run", "both") else None
        whole_run, whole_lines = whole.result() if whole else (None, [])
        two_run = two.result() if two else None
    print(f"loop_runs_wall_s = {time.monotonic() - started:.0f}")

    for line in whole_lines:
        print(line)
    if two_run:
        for line in two_run.lines:
            print(line)
        if two_run.settled and two_run.counts_right:
            print("run static_phase_error_ps: transistors, ten cycles started in lock from the behavioural "
                  "settling run (mean feedback minus reference offset over the last five cycles)")
            print(f"static_phase_error_ps = {abs(two_run.static_offset) * 1e12:.1f}")
        else:
            print("static_phase_error_ps is not given, because the settling run did not settle or the "
                  "ten cycles counted wrong")

    # Lock verdict
    if whole_run is not None:
        print("run locked: the whole transistor loop from preset, with a hand-over")
        locked = whole_run.result.locked
    else:
        print("run locked: the settling run locked with a hand-over and a still C1 node, and both "
              "ten-cycle runs counted ten feedback rises with a correction of the right sign")
        locked = two_run.settled and two_run.counts_right and two_run.correction.right
    print(f"locked = {int(locked)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, loop_lock.LockError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
