"""Closed-loop bench"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from sukvane import measure, spice

ROOT = Path(__file__).resolve().parents[2]
PDK_LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
KIT_CELLS = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BLOCKS = ["bias_gen", "pfd_seq", "pfd_pre", "range_det", "cp_coarse", "cp_fine",
          "loop_filter", "vco_ctrl", "ring_core", "phase_buf", "div678", "div4"]
CORNERS = {"tt": (1.8, 27), "ss": (1.71, 125), "ff": (1.89, -40)}

REFERENCE_HZ = 100e6
DIVIDE = 8
TARGET_HZ = REFERENCE_HZ * DIVIDE
LATE = 6e-9
RELEASE = 50e-9
STOP = 1.5e-6
MAX_STEP = 25e-12
EDGE = 100e-12
HOLD = 300e-9
BAND_PS = 50e-12
BANDS = range(8)

# Filter preset levels against psel1, psel0
PRESETS = {(0, 0): 1 / 3, (0, 1): 1 / 2, (1, 0): 2 / 3}

# Pump scale against code1, code0, and the normalised gain that code 01 is sized for
PUMP_CODES = {(0, 0): 0.75, (0, 1): 1.0, (1, 0): 1.25, (1, 1): 1.5}
NOMINAL_GAIN = 0.33

# Saved vectors, in the order wrdata writes them
VECTORS = ["v(ref)", "v(xpll.fb)", "v(vctrl)", "v(lc)", "v(ph0)", "i(vsupply)"]


def choose_band(mid_rail, target):
    """Band whose mid-rail frequency lies nearest the target, from {band: frequency}."""
    if not mid_rail:
        raise measure.MeasureError("no band was measured")
    for band, frequency in mid_rail.items():
        if not np.isfinite(frequency) or frequency <= 0:
            raise measure.MeasureError(f"band {band} has no valid frequency")
    return min(mid_rail, key=lambda band: abs(np.log(mid_rail[band] / target)))


def lock_vctrl(vctrl, frequency, target):
    """vctrl where a rising tuning curve meets the target, linear between points and past the ends."""
    vctrl, frequency = (np.asarray(array, dtype=float) for array in (vctrl, frequency))
    if vctrl.size < 2 or vctrl.size != frequency.size:
        raise measure.MeasureError("a tuning curve needs two or more points of each")
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the tuning curve does not rise with vctrl")

    # Pick the segment that holds the target, or the end segment nearest it
    index = int(np.clip(np.searchsorted(frequency, target) - 1, 0, vctrl.size - 2))
    slope = (frequency[index + 1] - frequency[index]) / (vctrl[index + 1] - vctrl[index])
    return float(vctrl[index] + (target - frequency[index]) / slope)


def choose_preset(v_lock, vdd):
    """psel1, psel0 whose preset level lies nearest the lock vctrl."""
    return min(PRESETS, key=lambda code: abs(PRESETS[code] * vdd - v_lock))


def choose_code(gain, frequency):
    """code1, code0 that brings the pump scale times Kvco/f nearest the nominal normalised gain."""
    if not gain > 0 or not frequency > 0:
        raise measure.MeasureError("the oscillator gain and frequency must be positive")
    wanted = NOMINAL_GAIN / (gain / frequency)
    return min(PUMP_CODES, key=lambda code: abs(np.log(PUMP_CODES[code] / wanted)))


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


def reference_pwl(edges, vdd, stop):
    """PWL text of a 50% clock rising at edges, low before the first."""
    points = [(0.0, 0.0)]
    half = 0.5 / REFERENCE_HZ
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + half, vdd), (edge + half + EDGE, 0.0)]
    points = [(t, v) for t, v in points if t <= stop]
    return " ".join(f"{t * 1e12:.1f}p {v:g}" for t, v in points)


def deck(includes, vdd, band, psel, code, ref_edges, stop, vectors, name, kick):
    """Return the closed-loop deck."""
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    levels.update(sel0=0, sel1=1, code1=code[0], code0=code[1], pd=0, psel1=psel[0], psel0=psel[1])
    lines = [f"* Closed loop, band {band}", includes, f".include {KIT_CELLS}",
             f".include {ROOT / 'circuits' / 'pll_core.spice'}", ""]

    # Supply
    lines += [f"vsupply vdd 0 {vdd}", "vground vss 0 0", ""]

    # Reference, preset and codes through kit buffers
    # The static codes take buf_1, the smallest buffer, to keep the device count down.
    lines.append(f"vrefsrc refsrc 0 pwl({reference_pwl(ref_edges, vdd, stop) if len(ref_edges) else '0 0'})")
    lines.append("xrefbuf refsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2")
    lines.append(f"vpresetsrc presetsrc 0 pwl(0 {vdd} {RELEASE * 1e12:.1f}p {vdd} {(RELEASE + EDGE) * 1e12:.1f}p 0)")
    lines.append("xpresetbuf presetsrc vss vss vdd vdd preset sky130_fd_sc_hd__buf_2")

    # Enable the pumps as preset falls
    # While preset holds the filter through its ladder, an enabled pump would pull vctrl off the preset level.
    for net in ("en_c", "en_f"):
        lines.append(f"v{net}src {net}src 0 pwl(0 0 {RELEASE * 1e12:.1f}p 0 {(RELEASE + EDGE) * 1e12:.1f}p {vdd})")
        lines.append(f"x{net}buf {net}src vss vss vdd vdd {net} sky130_fd_sc_hd__buf_1")
    for net, level in levels.items():
        lines.append(f"v{net}src {net}src 0 {level * vdd}")
        lines.append(f"x{net}buf {net}src vss vss vdd vdd {net} sky130_fd_sc_hd__buf_1")
    lines.append("")

    # Loop
    phases = " ".join(f"ph{index}" for index in range(8))
    lines.append("xpll vdd vss pd ref band0 band1 band2 sel0 sel1 code0 code1 en_c en_f preset "
                 f"psel0 psel1 {phases} fb4 lc vctrl pll_core")
    lines.append("")

    # Sampler clock pins and logic inputs as loads
    for net in [f"ph{index}" for index in range(8)] + ["fb4", "lc"]:
        lines.append(f"xload_{net} {net} vss vss vdd vdd load_{net} sky130_fd_sc_hd__inv_1")
    lines.append("")

    # Start the ring off balance
    if kick:
        lines.append(".ic v(xpll.p1)=1.0 v(xpll.n1)=1.8")

    # Keep gmin stepping out of the operating point
    # Gmin stepping can settle the kit's xhigh_po resistors at tens of volts, where
    # their voltage coefficient makes them negative. Source stepping can fail on the
    # same chains, and the 1 GOhm shunts let ngspice's transient fallback finish.
    lines += [".options method=trap reltol=1e-3 gminsteps=0 rshunt=1e9", f".save {' '.join(vectors)}", ""]

    lines += [".control", f"tran {MAX_STEP:g} {stop * 1e12:.1f}p 0 {MAX_STEP:g}",
              f"wrdata {name}.txt {' '.join(vectors)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def development_files(folder, corner, behavioural):
    """Write a header and a netlist with the named blocks behavioural, and point the signoff variables at them."""
    vdd, temp = CORNERS[corner]
    header = folder / "header.spice"
    header.write_text(f".lib {PDK_LIB} {corner}\n.temp {temp}\n")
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
    """Find the band at mid-rail, then measure it at the outer preset levels."""
    from sukvane import vco_curve

    mid_rail = {}

    def frequency_at(band):
        if band not in mid_rail:
            curve = vco_curve.measure_curves(folder, includes, vdd, [band], [vdd / 2], name="loop_mid")
            mid_rail[band] = float(curve[band][1][0])
        return mid_rail[band]

    band = search_band(frequency_at, TARGET_HZ)
    outer = [min(PRESETS.values()) * vdd, max(PRESETS.values()) * vdd]
    _, frequencies = vco_curve.measure_curves(folder, includes, vdd, [band], outer, name="loop_band")[band]
    levels = np.array([outer[0], vdd / 2, outer[1]])
    return band, (levels, np.array([frequencies[0], mid_rail[band], frequencies[1]]))


def main():
    parser = argparse.ArgumentParser(description="closed-loop bench")
    parser.add_argument("--behavioural", default=None,
                        help="comma-separated blocks to keep behavioural, or 'all' (development only)")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--band", type=int, default=None, help="skip the tuning runs and use this band")
    parser.add_argument("--vlock", type=float, default=None, help="lock vctrl to assume with --band")
    arguments = parser.parse_args()

    folder = spice.work_dir()
    if arguments.behavioural is not None:
        names = BLOCKS if arguments.behavioural == "all" else [
            name for name in arguments.behavioural.split(",") if name]
        unknown = set(names) - set(BLOCKS)
        if unknown:
            raise SystemExit(f"unknown blocks: {', '.join(sorted(unknown))}")
        sources = development_files(folder, arguments.corner, set(names))
        print("blocks: " + " ".join(f"{block}={'b' if source == 'behavioural' else 't'}"
                                    for block, source in zip(BLOCKS, sources)))
        transistor_ring = sources[BLOCKS.index("ring_core")] != "behavioural"
    else:
        transistor_ring = True
    includes = spice.signoff_includes()
    vdd = spice.corner_vdd()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")

    # Tuning curve at the corner
    if arguments.band is None:
        band, (levels, frequencies) = tuning(folder, includes, vdd)
        for level, frequency in zip(levels, frequencies):
            print(f"band {band} at {level:.3f} V: {frequency / 1e6:.1f} MHz")
        v_lock = lock_vctrl(levels, frequencies, TARGET_HZ)
        gain = np.gradient(frequencies, levels)[int(np.argmin(np.abs(levels - v_lock)))]
        code = choose_code(gain, TARGET_HZ)
        print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    else:
        band, v_lock = arguments.band, arguments.vlock if arguments.vlock is not None else vdd / 2
        code = (0, 1)
    print(f"pump_code = {code[0]}{code[1]}")
    psel = choose_preset(v_lock, vdd)
    v_preset = PRESETS[psel] * vdd
    print(f"band = {band}")
    print(f"vlock_estimate_v = {v_lock:.3f}")
    print(f"preset_vctrl_v = {v_preset:.3f}")

    # Find the feedback phase at release, with the reference held low
    print("running preset phase ...", flush=True)
    spice.run(deck(includes, vdd, band, psel, code, [], RELEASE, ["v(xpll.fb)"], "loop_preset",
                   transistor_ring), folder, "loop_preset")
    data = spice.read_wrdata(folder / "loop_preset.txt")
    fb_edges = measure.crossings(data["time"], data["v(xpll.fb)"], vdd / 2, "rise")
    if fb_edges.size == 0:
        raise measure.MeasureError("the divider gave no edge before release")
    ref_edges = reference_edges(float(fb_edges[-1]), arguments.stop)

    # Closed loop
    print("running closed loop ...", flush=True)
    started = time.monotonic()
    spice.run(deck(includes, vdd, band, psel, code, ref_edges, arguments.stop, VECTORS, "loop_waves",
                   transistor_ring), folder, "loop_waves")
    wall = time.monotonic() - started
    print(f"ngspice_wall_s = {wall:.0f}")
    data = spice.read_wrdata(folder / "loop_waves.txt")
    t = data["time"]
    t_end = float(t[-1])

    # Phase offsets after release
    ref_rise = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb_rise = measure.crossings(t, data["v(xpll.fb)"], vdd / 2, "rise")
    ref_rise = ref_rise[ref_rise > RELEASE]
    ref_used, offsets = measure.phase_offsets(ref_rise, fb_rise)

    # Output frequency and power over the hold window
    window = t >= t_end - HOLD
    edges = measure.crossings(t[window], data["v(ph0)"][window], vdd / 2, "rise")
    f_out = measure.frequency(t[window], data["v(ph0)"][window], vdd / 2, int(edges.size - 1))
    power = average_power(t, data["i(vsupply)"], vdd, t_end - HOLD, t_end)

    # Judge lock from release on
    after = t >= RELEASE
    result = measure.lock_decision(ref_used, offsets, t[after], data["v(lc)"][after], vdd, f_out,
                                   TARGET_HZ, t_end, hold=HOLD, band=BAND_PS)
    lock_time = (settle_time(ref_used, offsets, result.final_offset, BAND_PS, RELEASE)
                 if result.locked else float("nan"))

    # Keep the plot data beside the run
    np.savez(folder / "loop_lock.npz", time=t, vctrl=data["v(vctrl)"], lc=data["v(lc)"],
             ref_edges=ref_used, offsets=offsets, release=RELEASE, corner=corner,
             final_offset=result.final_offset, band=band)

    print(f"initial_offset_ns = {offsets[0] * 1e9:.2f}")
    print(f"handovers = {result.handovers}")
    print(f"worst_deviation_ps = {result.worst_deviation * 1e12:.1f}")
    print(f"fout_mhz = {f_out / 1e6:.3f}")
    print(f"static_phase_error_ps = {abs(result.final_offset) * 1e12:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    if result.locked:
        print(f"lock_time_ns = {lock_time * 1e9:.0f}")
    print(f"locked = {int(result.locked)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
