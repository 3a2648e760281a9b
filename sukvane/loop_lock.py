"""Transistor loop started in lock"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sukvane import measure, spice, vco_curve

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 8
EDGE = 100e-12
MAX_STEP = 25e-12
BAND_BITS = 4

# Time after which the ring and dividers have settled from the start
QUIET = 40e-9

# Feedback edges closer than this during start-up get no reference edge
LEAST_SPACING = 3e-9

# Frequency search before the run, read over FREQUENCY_PERIODS feedback periods
FREQUENCY_TOLERANCE = 20e-6
FREQUENCY_PERIODS = 8
FREQUENCY_PASSES = 6
GAIN_GUESS = 0.33

# Range detector node in lock, as a share of vdd
RANGE_LOCKED = 0.05

# Ring kick at the start of a loop deck, on p1 and n1
KICK = 0.25

# Saved vectors, in the order wrdata writes them
VECTORS = ["v(ref)", "v(xpll.fb)", "v(vctrl)", "v(xpll.xfilter.zero)", "v(xpll.xrange.filtered)",
           "v(lc)", "i(vsupply)"]

# Nets that the run starts from
C1_NODE = "xpll.xfilter.zero"
RANGE_NODE = "xpll.xrange.filtered"
RING_NODES = [f"{polarity}{stage}" for polarity in "pn" for stage in range(1, 5)]

# Window at the end of a start-up pass over which each band plate's charge is read
CHARGE_WINDOW = 5e-9

# Oscillator run that charges the band plates before the first start-up pass, and the last
# stretch of it over which its frequency is read
CHARGE_STOP = 200e-9
CHARGE_FREQUENCY_WINDOW = 40e-9


class LockError(RuntimeError):
    pass


# Analog blocks of pll_core under its instance and net names
# The dividers and detectors settle within a nanosecond from 0 V and are left
# out, with the detectors' outputs idle. The ring sits at its balanced point.
SLOW_BLOCKS = """xbias vdd vss pd nbias pbias ncp pcp bias_gen
xrange vdd vss nbias preset acq4 upc dnc lc lcb range_det
xcpcoarse vdd vss ncp pcp code0 code1 upc dnc lcb en_c vctrl cp_coarse
xcpfine vdd vss ncp pcp code0 code1 upf upfb dnf dnfb lc lcb en_f vctrl cp_fine
xfilter vdd vss vctrl preset psel0 psel1 loop_filter
xctrl vdd vss pd nbias vctrl vbf vbn vbp vco_ctrl
vupc upc vss 0
vdnc dnc vss 0
vupf upf vss 0
vupfb upfb vdd 0
vdnf dnf vss 0
vdnfb dnfb vdd 0
"""
RING_BLOCKS = """xring vdd vss vbf vbn vbp band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4 ring_core
xbuf0 vdd vss pd nbias p1 n1 ph0 phase_buf
xbuf1 vdd vss pd nbias p2 n2 ph1 phase_buf
xbuf2 vdd vss pd nbias p3 n3 ph2 phase_buf
xbuf3 vdd vss pd nbias p4 n4 ph3 phase_buf
xbuf4 vdd vss pd nbias n1 p1 ph4 phase_buf
xbuf5 vdd vss pd nbias n2 p2 ph5 phase_buf
xbuf6 vdd vss pd nbias n3 p3 ph6 phase_buf
xbuf7 vdd vss pd nbias n4 p4 ph7 phase_buf
xbufclk vdd vss pd nbias p4 n4 clk phase_buf
xdummy1 vdd vss pd nbias p1 n1 dummy1 phase_buf
xdummy2 vdd vss pd nbias p2 n2 dummy2 phase_buf
xdummy3 vdd vss pd nbias p3 n3 dummy3 phase_buf
"""
HELD_PORTS = "vdd vss pd band0 band1 band2 band3 code0 code1 en_c en_f preset psel0 psel1 acq4 vctrl lc"


def held_blocks(ring=True):
    """Subcircuit loop_held of the slow blocks, with the ring and its converters or without."""
    return (f".subckt loop_held {HELD_PORTS}\n" + SLOW_BLOCKS + (RING_BLOCKS if ring else "")
            + ".ends loop_held\n")


def held_nodesets(vdd):
    """Start values that keep Newton off the false high-voltage state of the xhigh_po chains.

    The bias values are the pfd bench's, and the range detector's thresholds sit at their
    resistor ratios, so gmin stepping is never needed.
    """
    values = {"pcp": vdd - 1.15, "ncp": 0.65, "nbias": 0.78, "xbias.xref": vdd / 2,
              "xrange.thr20": 0.2 * vdd, "xrange.thr35": 0.35 * vdd, "xrange.thr5": 0.05 * vdd,
              "xrange.thr9": 0.0875 * vdd}
    values.update({f"xbias.rref{k}": vdd / 2 * (6 - k) / 6 for k in range(1, 6)})
    return {f"xpll.{node}": value for node, value in values.items()}


def bias_point(folder, includes, vdd, v_vctrl, name, band, code, psel=(0, 1), preset=False, acq4=False):
    """Operating point of the slow blocks with the pumps off, as start values for the loop's nodes.

    The pump reference slews at about 1 V/us after a supply ramp, and the pumps' followers
    charge their hold capacitors for about 90 ns, so a loop started from 0 V would need a
    microsecond of transistor simulation before any cycle counts. Their operating point is
    solved on those blocks alone instead, with vctrl held at v_vctrl, where Newton converges
    from the node sets. The values are named as in the loop deck (xpll.NET).
    """
    levels = {"pd": 0, "code1": code[0], "code0": code[1], "en_c": 0, "en_f": 0,
              "preset": int(preset), "psel1": psel[0], "psel0": psel[1], "acq4": int(acq4)}
    levels.update({f"band{bit}": (band >> bit) & 1 for bit in range(BAND_BITS)})
    lines = ["* Loop start values", includes, f".include {kit_file(KIT_CELLS)}", held_blocks(),
             f"vsupply vdd 0 {vdd}", f"vtune vctrl 0 {v_vctrl}"]
    lines += [f"v{net} {net} 0 {level * vdd:g}" for net, level in levels.items()]
    lines += ["xpll vdd 0 pd band0 band1 band2 band3 code0 code1 en_c en_f preset psel0 psel1 acq4 vctrl lc loop_held",
              ".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in held_nodesets(vdd).items()),
              "", ".control", "op", "print all", "quit", ".endc", ".end"]
    return held_values(spice.run("\n".join(lines) + "\n", folder, name), vdd, name)


def bias_start(folder, includes, vdd, v_vctrl, name, band, code, ramp=100e-9, stop=5e-6):
    """Time after a supply ramp at which nbias, pcp and ncp come within 10 mV of their operating point.

    The slow blocks without the ring start from 0 V with the supply ramping over ramp, as at
    power-up, and vctrl held at v_vctrl. Raises if the bias has not arrived by stop.
    """
    target = bias_point(folder, includes, vdd, v_vctrl, f"{name}_point", band, code)
    levels = {"pd": 0, "code1": code[0], "code0": code[1], "en_c": 0, "en_f": 0, "preset": 0,
              "psel1": 0, "psel0": 1, "acq4": 0}
    levels.update({f"band{bit}": (band >> bit) & 1 for bit in range(BAND_BITS)})
    lines = ["* Bias start from a supply ramp", includes, f".include {kit_file(KIT_CELLS)}",
             held_blocks(ring=False), f"vsupply vdd 0 pwl(0 0 {ramp:g} {vdd})",
             f"vtune vctrl 0 pwl(0 0 {ramp:g} {v_vctrl})"]
    lines += [f"v{net} {net} 0 pwl(0 0 {ramp:g} {level * vdd:g})" for net, level in levels.items()]
    nodes = ["xpll.nbias", "xpll.pcp", "xpll.ncp"]
    lines += ["xpll vdd 0 pd band0 band1 band2 band3 code0 code1 en_c en_f preset psel0 psel1 acq4 vctrl lc loop_held",
              ".options method=trap", f".save {' '.join(f'v({node})' for node in nodes)}", "",
              ".control", f"tran 1n {stop:g} 0 2n uic",
              f"wrdata {name}.txt {' '.join(f'v({node})' for node in nodes)}", "quit", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, name)
    data = spice.read_wrdata(Path(folder) / f"{name}.txt")
    return arrival(data, {node: target[node] for node in nodes}, name)


def arrival(data, targets, name, tolerance=0.01):
    """Last time at which any node is further than tolerance from its target, or raise."""
    if "time" not in data:
        raise LockError(f"{name}: no time was written")
    time_s = data["time"]
    late = np.zeros(time_s.size, dtype=bool)
    for node, target in targets.items():
        if f"v({node})" not in data:
            raise LockError(f"{name}: v({node}) was not written")
        late |= np.abs(data[f"v({node})"] - target) > tolerance
    if late[-1]:
        raise LockError(f"{name}: the bias has not reached its operating point by {time_s[-1] * 1e6:.1f} us")
    indices = np.flatnonzero(late)
    return float(time_s[indices[-1] + 1]) if indices.size else float(time_s[0])


def held_values(log, vdd, name):
    """Node voltages of xpll that an ngspice 'print all' wrote to its log, checked against the supply.

    The phase outputs are dropped, because they are ports of pll_core in the loop deck.
    """
    values = {}
    for node, value in re.findall(r"^\s*(xpll\.[\w.#]+)\s*=\s*(\S+)\s*$", log, re.MULTILINE):
        node = node.lower()
        if "#" in node or re.fullmatch(r"xpll\.ph\d", node):
            continue
        try:
            values[node] = float(value)
        except ValueError as error:
            raise LockError(f"{name}: {node} has no number") from error
    for node in ("nbias", "pbias", "ncp", "pcp", "vbf", "vbn", "vbp", "xcpfine.dummy", "xcpcoarse.dummy"):
        if f"xpll.{node}" not in values:
            raise LockError(f"{name}: the operating point gave no value for {node}")
    outside = [node for node, value in values.items() if not -0.1 <= value <= vdd + 0.1]
    if outside:
        raise LockError(f"{name}: the start operating point has {', '.join(outside)} outside the supply")
    return values


def kit_file(relative):
    """Path of a kit file under $PDK_ROOT, which must be set."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spice.SpiceError("PDK_ROOT is not set, so the kit can't be found")
    path = Path(root) / relative
    if not path.is_file():
        raise spice.SpiceError(f"{path} is missing under PDK_ROOT")
    return path


def clock_pwl(rises, vdd, stop, half=PERIOD / 2):
    """PWL text of a clock that rises at each time in rises and falls half a period later.

    A fall is moved to the middle of the gap where the next rise comes sooner.
    The clock is low before the first rise and up to stop when rises is empty.
    """
    rises = np.asarray(rises, dtype=float)
    if rises.size and np.any(np.diff(rises) <= 2 * EDGE):
        raise measure.MeasureError("reference rises must be more than two edges apart")
    points = [(0.0, 0.0)]
    for index, rise in enumerate(rises):
        fall = rise + half
        if index + 1 < rises.size:
            fall = min(fall, 0.5 * (rise + rises[index + 1]))
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    points = [(t, v) for t, v in points if t <= stop]
    if len(points) == 1:
        points.append((stop, 0.0))
    return " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in points)


def step_pwl(vdd, at, rising, stop):
    """PWL text of a level that changes at time at (None: never) with one edge."""
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    if at is None or at >= stop:
        return f"0 {start:g} {stop * 1e12:.3f}p {start:g}"
    return f"0 {start:g} {at * 1e12:.3f}p {start:g} {(at + EDGE) * 1e12:.3f}p {end:g}"


@dataclass
class Stimulus:
    ref_rises: list
    release: float = None
    enable: float = None
    stop: float = 0.0


def deck(includes, vdd, band, code, psel, stimulus, initial, vectors, name, title, max_step=MAX_STEP,
         control=None, charges=None, acq4=False):
    """Return a closed-loop deck that starts from the initial node voltages, with no operating point.

    control replaces the deck's transient and wrdata lines, for a run that decides its own end.
    charges maps band plates to the ring node minus plate voltage that each starts with. acq4
    selects the sequential detector's divided mode for the whole run.
    """
    stop = stimulus.stop
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(BAND_BITS)}
    levels.update(sel0=0, sel1=1, code1=code[0], code0=code[1], pd=0, psel1=psel[0], psel0=psel[1],
                  acq4=int(acq4))
    lines = [f"* {title}", includes, f".include {kit_file(KIT_CELLS)}",
             f".include {ROOT / 'circuits' / 'pll_core.spice'}", ""]

    # Supply
    lines += [f"vsupply vdd 0 {vdd}", "vground vss 0 0", ""]

    # Reference and preset through kit buffers
    lines.append(f"vrefsrc refsrc 0 pwl({clock_pwl(stimulus.ref_rises, vdd, stop)})")
    lines.append("xrefbuf refsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2")
    lines.append(f"vpresetsrc presetsrc 0 pwl({step_pwl(vdd, stimulus.release, False, stop)})"
                 if stimulus.release is not None else "vpresetsrc presetsrc 0 0")
    lines.append("xpresetbuf presetsrc vss vss vdd vdd preset sky130_fd_sc_hd__buf_2")

    # Enables and static codes
    # The static codes take buf_1, the smallest buffer, to keep the device count down.
    for net in ("en_c", "en_f"):
        lines.append(f"v{net}src {net}src 0 pwl({step_pwl(vdd, stimulus.enable, True, stop)})")
        lines.append(f"x{net}buf {net}src vss vss vdd vdd {net} sky130_fd_sc_hd__buf_1")
    for net, level in levels.items():
        lines.append(f"v{net}src {net}src 0 {level * vdd:g}")
        lines.append(f"x{net}buf {net}src vss vss vdd vdd {net} sky130_fd_sc_hd__buf_1")
    lines.append("")

    # Loop
    phases = " ".join(f"ph{index}" for index in range(8))
    lines.append("xpll vdd vss pd ref band0 band1 band2 band3 sel0 sel1 code0 code1 en_c en_f preset "
                 f"psel0 psel1 acq4 {phases} fb4 lc vctrl pll_core")
    lines.append("")

    # Sampler clock pins and logic inputs as loads
    for net in [f"ph{index}" for index in range(8)] + ["fb4", "lc"]:
        lines.append(f"xload_{net} {net} vss vss vdd vdd load_{net} sky130_fd_sc_hd__inv_1")
    lines.append("")

    # Start values of the analog blocks, the filter and the range detector
    # The dividers and detectors start at 0 V and settle within a nanosecond.
    # Under uic a node left out starts at 0 V even where a source drives it, and
    # the first step then kicks every capacitor on it, so the supply and the
    # static inputs are given too.
    starts = {"vdd": vdd}
    for net, level in levels.items():
        starts[net] = starts[f"{net}src"] = level * vdd
    held = stimulus.release is not None
    starts["preset"] = starts["presetsrc"] = vdd if held else 0.0
    starts.update(initial)

    # Start the ring off balance
    starts["xpll.p1"], starts["xpll.n1"] = kicked(starts.get("xpll.p1", vdd - 0.3),
                                                  starts.get("xpll.n1", vdd - 0.3))
    starts.update(charged_plates(starts, charges or {}))
    lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in starts.items()))
    # Solve with KLU, which took 131 s against 164 s for the first 54 ns of a locked run at ff
    lines += [".options method=trap", ".options klu", f".save {' '.join(vectors)}", ""]

    if control is None:
        control = [f"tran {max_step:g} {stop * 1e12:.1f}p 0 {max_step:g} uic",
                   f"wrdata {name}.txt {' '.join(vectors)}", "quit"]
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def off_plates(band):
    """Plates behind the band switches that a band turns off, each with its ring node."""
    return {f"xpll.xring.b{bit}_{node}": f"xpll.{node}"
            for bit in range(BAND_BITS) if (band >> bit) & 1 for node in RING_NODES}


def plate_charges(data, band, name, window=CHARGE_WINDOW):
    """Mean ring node minus plate voltage over the last window of a run, for each off plate."""
    if "time" not in data:
        raise LockError(f"{name}: no time was written")
    time_s = data["time"]
    if time_s[-1] - time_s[0] < 2 * window:
        raise LockError(f"{name}: the run is too short to read the plate charges")
    late = time_s >= time_s[-1] - window
    charges = {}
    for plate, node in off_plates(band).items():
        for net in (plate, node):
            if f"v({net})" not in data:
                raise LockError(f"{name}: v({net}) was not written")
        charges[plate] = float(np.mean(data[f"v({node})"][late] - data[f"v({plate})"][late]))
    return charges


def charge_deck(includes, vdd, band, v_vctrl, name, kick=vco_curve.SMALL_KICK, stop=CHARGE_STOP):
    """Deck of the oscillator alone on its converters and loads at v_vctrl, which writes the off plates."""
    plates = off_plates(band)
    nets = [net.removeprefix("xpll.") for net in sorted({*plates, *plates.values()})]
    vectors = ["v(ph0)"] + [f"v({net})" for net in nets]
    lines = vco_curve.oscillator_lines(includes, vdd, f"Band plate charge, band {band}, vctrl {v_vctrl:.5f} V",
                                       None, v_vctrl, [((band >> bit) & 1) * vdd for bit in range(BAND_BITS)], kick)
    lines += [f".save {' '.join(vectors[1:])}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {vco_curve.STEP:g} {stop:.4g} 0 {vco_curve.STEP:g}", f"wrdata {name}.txt {' '.join(vectors)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_charges(folder, includes, vdd, band, v_vctrl, name):
    """Plate charges, named as in the loop deck, and frequency at the end of an oscillator run at v_vctrl.

    The operating point leaves every off plate at 0 V, and the ring's troughs charge it over
    about 100 ns. The oscillator alone costs about 0.6 of the loop's ngspice time for each
    simulated nanosecond (151 s for 200 ns against about 175 s for a 134 ns pass in the ss loop
    bench run of commit 91d7123, schematic), so its plates are charged here rather than in a
    start-up pass that would be thrown away.
    A ring that has not started under the small kick is run again with the large one.
    """
    for kick in (vco_curve.SMALL_KICK, vco_curve.LARGE_KICK):
        spice.run(charge_deck(includes, vdd, band, v_vctrl, name, kick), folder, name)
        data = spice.read_wrdata(Path(folder) / f"{name}.txt")
        if "time" not in data or "v(ph0)" not in data:
            raise LockError(f"{name}: time or v(ph0) was not written")
        try:
            frequency = late_frequency(data["time"], data["v(ph0)"], vdd, CHARGE_FREQUENCY_WINDOW)
            break
        except measure.MeasureError as error:
            print(f"{name}: the ring did not run under a {kick:g} V kick ({error})", flush=True)
    else:
        raise LockError(f"{name}: the ring does not run at {v_vctrl:.3f} V in band {band}")
    named = {"time": data["time"]}
    named.update({f"v(xpll.{key[2:-1]})": value for key, value in data.items() if key.startswith("v(")})
    return plate_charges(named, band, name), frequency


def late_frequency(time_s, value, vdd, window):
    """Frequency over the whole periods inside the last window of a run, or raise."""
    time_s, value = measure._time_value(time_s, value)
    if time_s[-1] - time_s[0] < 2 * window:
        raise measure.MeasureError("the run is shorter than two frequency windows")
    edges = measure.crossings(time_s, value, vdd / 2, "rise")
    edges = edges[edges >= time_s[-1] - window]
    if edges.size < 3:
        raise measure.MeasureError(f"{edges.size} rising edges in the last {window * 1e9:.0f} ns, 3 needed")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def charged_plates(starts, charges):
    """Start values of the plates that hold the given charges against their ring nodes' starts."""
    values = {}
    for plate, charge in charges.items():
        node = "xpll." + plate.rsplit("_", 1)[-1]
        if not plate.startswith("xpll.xring.b") or node not in starts:
            raise LockError(f"{plate} is no band plate of a ring node that the run starts")
        values[plate] = starts[node] - charge
    return values


def initial_state(bias, v_vctrl, v_c1, v_range):
    """Start values of the loop: the bias operating point, then vctrl, the C1 node and the RC node."""
    starts = dict(bias)
    starts.update({"vctrl": v_vctrl, C1_NODE: v_c1, RANGE_NODE: v_range})
    return starts


def rising_edges(data, vector, vdd, name):
    if "time" not in data or vector not in data:
        raise spice.SpiceError(f"{name}: {vector} was not written")
    return measure.crossings(data["time"], data[vector], vdd / 2, "rise")


def buffer_delay(data, ref_rise, vdd, name):
    """Delay from a reference source rise to the ref net crossing vdd/2."""
    edges = rising_edges(data, "v(ref)", vdd, name)
    edges = edges[edges > ref_rise]
    if edges.size == 0:
        raise LockError(f"{name}: the reference buffer never rose")
    return float(edges[0] - ref_rise)


@dataclass
class StartUp:
    v_vctrl: float
    fb_rises: np.ndarray
    fb_period: float
    delay: float
    bias: dict
    charges: dict = None
    passes: int = None
    ring_charges: dict = None
    ring_hz: float = None
    end_charges: dict = None


def settled_period(fb_rises, after, count=3):
    """Mean feedback period over the last count periods after a time, or raise."""
    rises = np.asarray(fb_rises, dtype=float)
    rises = rises[rises >= after]
    if rises.size < count + 1:
        raise LockError(f"{rises.size} feedback rises after {after * 1e9:.0f} ns, {count + 1} needed")
    return float((rises[-1] - rises[-1 - count]) / count)


def period_error(fb_rises, after, count=FREQUENCY_PERIODS):
    """Mean feedback period over the last count periods after a time, relative to the reference period."""
    return settled_period(fb_rises, after, count) / PERIOD - 1


def corrected_vctrl(v_now, period_now, gain, v_before=None, period_before=None):
    """vctrl that brings the feedback period to the reference period.

    The secant through the last two points is used when there are two, else the gain in Hz of
    the oscillator per volt.
    """
    f_now = DIVIDE / period_now
    target = DIVIDE * REFERENCE_HZ
    if v_before is not None and period_before is not None and v_before != v_now:
        f_before = DIVIDE / period_before
        if f_now != f_before:
            gain = (f_now - f_before) / (v_now - v_before)
    if not gain > 0:
        raise LockError("the oscillator does not speed up with vctrl here")
    return v_now + (target - f_now) / gain


def kicked(p1, n1):
    """Start values of p1 and n1, KICK either side of their mean."""
    middle = 0.5 * (p1 + n1)
    return middle - KICK, middle + KICK


def start_up(folder, includes, vdd, band, code, v_lock, v_range, gain, name):
    """Ramp the supply with the pumps off, and move vctrl until the feedback runs at the reference rate.

    Each pass starts from the bias operating point at its vctrl and runs QUIET plus nine reference
    periods, and its period is read over the last FREQUENCY_PERIODS feedback periods. The
    reference source rises once near the end of the pass, after the last feedback rise used, to
    measure the buffer's delay.

    The operating point leaves the plates behind the band's off switches at 0 V, and an
    oscillating ring clamps their troughs near vss over about 100 ns, so a pass from 0 V plates
    would read a ring that is still changing its frequency. The oscillator alone therefore runs
    first at v_lock (ring_charges), and every pass starts its plates with the charge that the
    run before it ended with. The first pass also takes its vctrl from that run's frequency,
    because the band curve reads each point before the plates have settled.
    """
    stop = QUIET + (FREQUENCY_PERIODS + 1) * PERIOD + 4e-9
    probe = stop - 2e-9
    points = []
    gain = gain if gain and gain > 0 else GAIN_GUESS * DIVIDE * REFERENCE_HZ
    plates = off_plates(band)
    vectors = ["v(ref)", "v(xpll.fb)", "v(vctrl)"] + [f"v({net})" for net in sorted({*plates, *plates.values()})]

    # Charge the plates on the oscillator alone, and start at its vctrl for the reference rate
    first, ring_hz = ring_charges(folder, includes, vdd, band, v_lock, f"{name}_charge")
    v_now = v_lock + (DIVIDE * REFERENCE_HZ - ring_hz) / gain
    print(f"oscillator run: band {band}, vctrl {v_lock:.5f} V, {ring_hz / 1e6:.3f} MHz after "
          f"{CHARGE_STOP * 1e9:.0f} ns, first pass at {v_now:.5f} V", flush=True)
    if not 0 < v_now < vdd:
        raise LockError(f"the lock point moved to {v_now:.3f} V, outside the supply")
    charges = first
    for attempt in range(FREQUENCY_PASSES):
        title = f"Loop start-up, band {band}, vctrl {v_now:.5f} V"
        pass_name = f"{name}_startup{attempt}"
        stimulus = Stimulus(ref_rises=[probe], stop=stop)
        bias = bias_point(folder, includes, vdd, v_now, f"{pass_name}_bias", band, code)
        spice.run(deck(includes, vdd, band, code, (0, 1), stimulus, initial_state(bias, v_now, v_now, v_range),
                       vectors, pass_name, title, charges=charges), folder, pass_name)
        data = spice.read_wrdata(Path(folder) / f"{pass_name}.txt")
        fb_rises = rising_edges(data, "v(xpll.fb)", vdd, pass_name)
        fb_rises = fb_rises[fb_rises < probe]
        error = period_error(fb_rises, QUIET)
        period = PERIOD * (1 + error)
        print(f"start-up pass {attempt}: vctrl {v_now:.5f} V, feedback period error {error * 1e6:+.1f} ppm "
              f"over {FREQUENCY_PERIODS} periods, plates charged", flush=True)
        if abs(error) <= FREQUENCY_TOLERANCE:
            return StartUp(v_now, fb_rises, period, buffer_delay(data, probe, vdd, pass_name), bias, charges,
                           attempt + 1, first, ring_hz, plate_charges(data, band, pass_name))
        before = points[-1] if points else (None, None)
        points.append((v_now, period))
        v_now = corrected_vctrl(v_now, period, gain, *before)
        if not 0 < v_now < vdd:
            raise LockError(f"the lock point moved to {v_now:.3f} V, outside the supply")
        charges = plate_charges(data, band, pass_name)
    raise LockError(f"the feedback period is still {error * 1e6:+.1f} ppm off after "
                    f"{FREQUENCY_PASSES} start-up passes")


def reference_rises(fb_rises, offset, delay, first_lock, stop, step_at=None, step_s=0.0):
    """Reference source rises that follow the start-up feedback and then run at the reference period.

    Before first_lock each feedback rise gets a reference rise offset earlier, so that both
    detectors see matched pairs. From first_lock on the rises are periodic, and those at or
    after step_at are step_s later.
    """
    rises = []
    for rise in np.asarray(fb_rises, dtype=float):
        if rise - offset >= first_lock - PERIOD / 2:
            break
        if rise - offset - delay < EDGE:
            continue
        if not rises or rise - offset - delay - rises[-1] >= LEAST_SPACING:
            rises.append(rise - offset - delay)
    periodic = first_lock - delay + PERIOD * np.arange(int(np.ceil((stop - first_lock) / PERIOD)) + 1)
    if step_at is not None:
        periodic = periodic + np.where(periodic + delay >= step_at, step_s, 0.0)
    rises += [float(rise) for rise in periodic if rise < stop]
    return rises


@dataclass
class LockedRun:
    ref_rises: np.ndarray
    fb_rises: np.ndarray
    lock_start: float
    step_time: float
    v_lock: float
    data: dict
    start: StartUp
    plain: int = None


@dataclass
class PlainCycles:
    """Plain cycles before the step: least, then chunk more at a time up to most while the
    offset drifts by accept or more over the last chunk cycles."""
    least: int
    most: int
    accept: float
    chunk: int = 5


def check_plain(plain):
    """Raise unless the plain cycles are counts that the run's checks can read."""
    counts = (plain.least, plain.most, plain.chunk)
    if any(isinstance(count, bool) or not isinstance(count, int) for count in counts):
        raise LockError(f"plain cycles {counts} are not whole numbers")
    if plain.chunk < 2 or plain.least < plain.chunk or plain.most < plain.least \
            or (plain.most - plain.least) % plain.chunk:
        raise LockError(f"plain cycles from {plain.least} to {plain.most} in steps of {plain.chunk} can't be read")
    if not plain.accept > 0:
        raise LockError(f"the drift level {plain.accept!r} is not positive")


def window_drift(offsets):
    """Change of equally spaced offsets over the window, from a least-squares line, as the run reads it."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise LockError("the drift needs two or more finite offsets")
    return float(np.dot(drift_weights(offsets.size), offsets))


def drift_weights(count):
    """Weights whose sum with count equally spaced offsets is their line's change over the window."""
    centred = np.arange(count, dtype=float) - (count - 1) / 2
    return centred * (count - 1) / np.sum(centred ** 2)


def locked_control(lock_start, delay, plain, step_s, response_s, vdd, name, vectors, stop, max_step=MAX_STEP,
                   respond=True):
    """Control lines of a run started in lock that places its own reference step.

    The run halts three quarters of a period after the source rise of the last plain cycle,
    where the pumps are idle and that cycle's edges have passed. It reads the feedback minus
    reference offset of the last plain.chunk cycles at the ref and fb nets, and once their drift
    is under plain.accept, or plain.most cycles have passed, it moves every later reference
    source edge step_s later and runs response_s past the first moved edge. The step is an
    alter of the source's own PWL, so the stimulus is the one a deck with the step written in
    would have. Without respond the run ends at that halt, with no step. The count of plain
    cycles is printed as plain.
    """
    check_plain(plain)
    half = vdd / 2

    def halt(cycles):
        return lock_start - delay + (cycles - 1) * PERIOD + 0.75 * PERIOD

    # Window of each read cycle, from half a period before its reference rise
    leads = [(plain.chunk - 1 - index) * PERIOD + 0.75 * PERIOD + PERIOD / 2 - delay
             for index in range(plain.chunk)]
    weights = drift_weights(plain.chunk)
    lines = [f"let plain = {plain.least}", f"let halt = {halt(plain.least):.6e}", "stop when time > $&halt",
             f"tran {max_step:g} {stop * 1e12:.1f}p 0 {max_step:g} uic",
             f"while plain < {plain.most}"]
    for index, lead in enumerate(leads):
        lines += [f"  let from{index} = halt - {lead:.6e}",
                  f"  meas tran ref_at{index} when v(ref)={half:g} rise=1 td=$&from{index}",
                  f"  meas tran fb_at{index} when v(xpll.fb)={half:g} rise=1 td=$&from{index}"]
    terms = " + ".join(f"({weight:.6f}) * (fb_at{index} - ref_at{index})" for index, weight in enumerate(weights))
    lines += [f"  let drift = {terms}",
              f"  if abs(drift) < {plain.accept:.4e}",
              "    break",
              "  end",
              f"  let plain = plain + {plain.chunk}",
              f"  let halt = halt + {plain.chunk * PERIOD:.6e}",
              "  delete all",
              "  stop when time > $&halt",
              "  resume",
              "end"]
    if respond:
        lines += ["let source = @vrefsrc[pwl]",
                  f"let moved = source + {step_s:.6e} * (source gt halt) * (source lt 1e-3)",
                  "alter @vrefsrc[pwl] = moved",
                  f"let finish = halt + {0.25 * PERIOD + delay + response_s:.6e}",
                  "delete all",
                  "stop when time > $&finish",
                  "resume"]
    lines += ["print plain", f"wrdata {name}.txt {' '.join(vectors)}", "quit"]
    return lines


def plain_count(log, plain, name):
    """The count of plain cycles that a self-stepping run printed, checked against its schedule."""
    found = re.findall(r"^\s*plain\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise LockError(f"{name}: the run printed {len(found)} counts of plain cycles, not one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise LockError(f"{name}: the count of plain cycles '{found[0]}' is no number") from error
    count = int(round(value))
    if count != value or not plain.least <= count <= plain.most or (count - plain.least) % plain.chunk:
        raise LockError(f"{name}: {value:g} plain cycles is off the schedule from {plain.least} to {plain.most}")
    return count


def run_locked(folder, includes, vdd, band, code, v_lock, offset=0.0, v_range=None,
               settle_s=50e-9, step_s=0.0, response_s=600e-9, gain=None, name="locked", start=None,
               plain=None, respond=True, vectors=VECTORS):
    """Start the transistor loop in lock, step the reference, and return its edges.

    The loop divides by 8 in the given band and pump code, with vctrl and the C1 node at the lock
    point that the start-up passes find near v_lock, the range detector's RC node at v_range
    (fine mode) and feedback offset seconds after the reference. The pumps are enabled half a
    period before lock_start, the first reference rise that they act on, which is the first
    start-up feedback rise a period after QUIET. From step_time, settle_s later, every reference
    rise comes step_s later. A start from earlier passes with the same band, code and v_lock can
    be passed to skip the start-up passes. Its range node may have started elsewhere in fine
    mode, because the pumps are off until lock_start.

    With plain (PlainCycles) the run places its own step after the plain cycles that
    locked_control reads, and settle_s is not used. Without respond it ends after those plain
    cycles with no step, and step_time is where the step would have come.

    vctrl and C1 start equal, because R1 joins them while the pumps are off (R1 times C2 is
    about 15 ns against the start-up of QUIET). vectors must hold VECTORS, which the run reads.
    """
    missing = [vector for vector in VECTORS if vector not in vectors]
    if missing:
        raise LockError(f"{name}: the run must save {', '.join(missing)}")
    folder = Path(folder)
    v_range = RANGE_LOCKED * vdd if v_range is None else v_range
    if start is None:
        start = start_up(folder, includes, vdd, band, code, v_lock, v_range, gain, name)

    # Time the run from a start-up feedback rise once the ring has settled
    settled = start.fb_rises[start.fb_rises >= QUIET + PERIOD]
    if settled.size == 0:
        raise LockError(f"{name}: the start-up gave no feedback rise after {(QUIET + PERIOD) * 1e9:.0f} ns")
    lock_start = float(settled[0]) - offset
    control = None
    if plain is None:
        step_time = lock_start + settle_s - PERIOD / 2
        stop = lock_start + settle_s + response_s
        rises = reference_rises(start.fb_rises, offset, start.delay, lock_start, stop,
                                step_at=step_time if step_s else None, step_s=step_s)
    else:
        # Plain periodic reference up to the last possible step and its response
        stop = lock_start + plain.most * PERIOD + (response_s if respond else 0.0) + PERIOD
        rises = reference_rises(start.fb_rises, offset, start.delay, lock_start, stop)
        control = locked_control(lock_start, start.delay, plain, step_s, response_s, vdd, name, vectors, stop,
                                 respond=respond)
    stimulus = Stimulus(ref_rises=rises, enable=lock_start - PERIOD / 2 - start.delay, stop=stop)
    initial = initial_state(start.bias, start.v_vctrl, start.v_vctrl, v_range)

    # Closed loop in lock
    title = f"Loop started in lock, band {band}, vctrl {start.v_vctrl:.5f} V"
    print(f"running {name} from {lock_start * 1e9:.1f} ns to {stop * 1e9:.1f} ns at most ...", flush=True)
    log = spice.run(deck(includes, vdd, band, code, (0, 1), stimulus, initial, vectors, name, title,
                         control=control, charges=start.charges), folder, name)
    count = None
    if plain is not None:
        count = plain_count(log, plain, name)
        step_time = lock_start + count * PERIOD - PERIOD / 2
    data = spice.read_wrdata(folder / f"{name}.txt")
    ref_rises = rising_edges(data, "v(ref)", vdd, name)
    fb_rises = rising_edges(data, "v(xpll.fb)", vdd, name)
    return LockedRun(ref_rises, fb_rises, lock_start, step_time, start.v_vctrl, data, start, count)
