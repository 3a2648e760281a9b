"""Oscillator tuning curves"""

import csv
import os
import re
from pathlib import Path

import numpy as np

from sukvane import measure, spice

STOP = 20e-9
STEP = 25e-12
PERIODS = 4
BAND_BITS = 4

# Stepped sweep: the first point also holds the ring's start-up, and every later point
# settles for 7.2 ns after its vctrl step before its window opens. The split tails' tuned path
# reaches 67% of a 0.1 V step in 6 ns at ss and 125 C, where a 3.2 ns wait read the steps of band
# 15 0.3 to 0.7% under one transient a point and its top step 0.218 against 0.192 /V (schematic).
FIRST_HOLD = 20e-9
FIRST_WINDOW = 12e-9
HOLD = 16e-9
RAMP = 0.2e-9
WINDOW = 8.8e-9
SOURCE_OHMS = 10e3
LOAD_SIDE_UM = 6.71
SMALL_KICK = 0.2
STALL_KICK = 0.3
LARGE_KICK = 0.7
STALL_SECONDS = 60
STALL_SECONDS_PER_POINT = 40

# Phase outputs, divider clock and dummies, as pll_core places them
BUFFERS = [
    ("ph0", "p1", "n1"), ("ph1", "p2", "n2"), ("ph2", "p3", "n3"), ("ph3", "p4", "n4"),
    ("ph4", "n1", "p1"), ("ph5", "n2", "p2"), ("ph6", "n3", "p3"), ("ph7", "n4", "p4"),
    ("clk", "p4", "n4"), ("dummy1", "p1", "n1"), ("dummy2", "p2", "n2"), ("dummy3", "p3", "n3"),
]


def hold_ends(count):
    """End time of each vctrl point of a stepped sweep."""
    return [FIRST_HOLD + HOLD * index for index in range(count)]


def stepped_source(vctrls):
    """PWL of vtune that holds each vctrl for its point and ramps to the next in RAMP."""
    ends = hold_ends(len(vctrls))
    pairs = [(0.0, vctrls[0])]
    for index, end in enumerate(ends[:-1]):
        pairs += [(end, vctrls[index]), (end + RAMP, vctrls[index + 1])]
    return "pwl(" + " ".join(f"{t:.4g} {v:g}" for t, v in pairs) + ")"


def deck_reltol():
    """The reltol that SUKVANE_RELTOL sets for every tuning deck, or None for the corner's own."""
    text = os.environ.get("SUKVANE_RELTOL")
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError as error:
        raise spice.SpiceError(f"SUKVANE_RELTOL is '{text}', not a number") from error
    if not 0 < value <= 1e-2:
        raise spice.SpiceError(f"SUKVANE_RELTOL is {text}, outside (0, 0.01]")
    return value


def oscillator_lines(includes, vdd, title, temp, tune, band_sources, kick):
    """Deck lines up to the analysis: supplies, band bits, the oscillator on its loads and its start.

    tune is the source value of the vctrl node, and band_sources the source value of each band bit."""
    lines = [f"* {title}", includes, spice.kit_cells()]

    # Run the corner's models at another temperature, since a later .temp overrides the header's
    if temp is not None:
        lines.append(f".temp {float(temp):g}")
    lines.append("")

    # Supplies and static inputs
    lines += [f"vsupply vdd 0 {vdd}", "vground vss 0 0",
              f"vtune tune 0 {tune}",
              f"xsource tune vctrl vss sky130_fd_pr__res_xhigh_po_0p35 l={SOURCE_OHMS / 2000 * 0.35:.3f}",
              "vpdsrc pdsrc 0 0"]
    for bit, source in enumerate(band_sources):
        lines.append(f"vband{bit} bandsrc{bit} 0 {source}")
        lines.append(f"xbandbuf{bit} bandsrc{bit} vss vss vdd vdd band{bit} sky130_fd_sc_hd__buf_2")
    lines.append("xpdbuf pdsrc vss vss vdd vdd pd sky130_fd_sc_hd__buf_2")
    lines.append("")

    # Oscillator with its converters and lane loads as in pll_core
    lines += ["xbias vdd vss pd nbias pbias ncp pcp bias_gen",
              "xctrl vdd vss pd nbias vctrl vbf vbn vbp vco_ctrl",
              "xring vdd vss vbf vbn vbp band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4 ring_core"]
    for out, inp, inn in BUFFERS:
        lines.append(f"xbuf_{out} vdd vss pd nbias {inp} {inn} {out} phase_buf")
        lines.append(f"xload_{out} {out} vss sky130_fd_pr__cap_mim_m3_1 w={LOAD_SIDE_UM} l={LOAD_SIDE_UM}")
    lines.append("")

    # Start the ring off balance
    # A kick of 0.7 V leaves the operating point unsolvable at ff, 1.71 V and -40 C, and one of
    # 0.2 V can land on an operating point where the ring never starts, so a point that does not
    # start is run again with the larger kick.
    lines.append(f".ic v(p1)={vdd - 0.2 - kick:.2f} v(n1)={vdd - 0.2:.2f}")
    lines.append(".options method=trap")

    # Solve with KLU, which runs a deck about a fifth faster
    # Eight decks of the clean-clone CI run of commit e5d9c08 (bands 0, 3, 5, 8 and 15 at ss, ff and
    # both crossings, schematic) gave the same frequencies with it to 1.4e-8, and a tt deck took 63.8
    # instead of 83.5 processor-seconds beside five other runs.
    lines.append(".options klu")
    lines.append("")

    # Shunt every node by 1 Tohm and start the pump reference near its operating
    # point, because bias_gen's operating point otherwise reports a singular matrix
    lines.append(".options rshunt=1e12")
    lines.append(".nodeset v(pcp)={0} v(ncp)={0}".format(round(vdd * 0.36, 3)))
    lines.append(".save v(ph0)")
    reltol = deck_reltol()
    if reltol is not None:
        lines.append(f".options reltol={reltol:g}")
    lines.append("")
    return lines


def deck(includes, vdd, band, vctrls, name, temp=None, kick=0.2, stepped=True, step=STEP):
    """Return a deck that sweeps vctrl for one band and writes ph0, with step as the largest time step.

    A stepped deck runs one transient with vctrl held for each point in turn and writes one
    file. Otherwise every point gets its own operating point and transient and its own file."""
    bits = [(band >> bit) & 1 for bit in range(BAND_BITS)]
    tune = stepped_source(vctrls) if stepped else vctrls[0]
    lines = oscillator_lines(includes, vdd, f"Oscillator tuning, band {band}", temp, tune,
                             [value * vdd for value in bits], kick)

    # Sweep vctrl in one transient, or one transient a point
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    if stepped:
        lines += [f"tran {step:g} {hold_ends(len(vctrls))[-1]:.4g} 0 {step:g}",
                  f"wrdata {name}_band{band}.txt v(ph0)"]
    else:
        for index, vctrl in enumerate(vctrls):
            lines += [f"alter vtune dc = {vctrl}",
                      f"tran {step:g} {STOP:g} 0 {step:g}",
                      f"wrdata {name}_band{band}_point{index}.txt v(ph0)",
                      "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_frequency(time, value, level):
    """Frequency over the last PERIODS periods, or fewer for a slow band, skipping the first edge."""
    edges = measure.crossings(time, value, level, "rise")
    periods = min(PERIODS, edges.size - 2)
    if periods < 2:
        raise measure.MeasureError(f"{edges.size} rising edges, too few for a settled frequency")
    return measure.frequency(time, value, level, periods)


def read_curves(path):
    """Curves of a vco bench run, {band: (vctrl, frequency in Hz)} in rising vctrl, from its _curves.csv."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing; run the vco bench first")
    points = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"band", "vctrl_v", "frequency_hz"} <= set(reader.fieldnames):
            raise measure.MeasureError(f"{path}: expected columns band, vctrl_v, frequency_hz")
        for row in reader:
            points.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["frequency_hz"])))
    if not points:
        raise measure.MeasureError(f"{path} holds no rows")
    return {band: tuple(np.array(column) for column in zip(*sorted(rows))) for band, rows in sorted(points.items())}


def check_temperature(log, temp, runs):
    """Raise unless every analysis in log ran at temp and there are at least runs of them."""
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]
    if len(found) < runs:
        raise spice.SpiceError(f"{len(found)} analyses reported a temperature, {runs} expected")
    wrong = [value for value in found if abs(value - float(temp)) > 1e-6]
    if wrong:
        raise spice.SpiceError(f"an analysis ran at {wrong[0]:g} C, not {float(temp):g} C")


def point_frequency(folder, name, band, index, vdd):
    """Settled frequency of one written point, after checking that the run wrote it."""
    data = spice.read_wrdata(folder / f"{name}_band{band}_point{index}.txt")
    if "time" not in data or "v(ph0)" not in data:
        raise spice.SpiceError(f"band {band} point {index}: time or v(ph0) was not written")
    return settled_frequency(data["time"], data["v(ph0)"], vdd / 2)


def held_frequencies(time, value, level, count):
    """Frequency of each point of a stepped sweep, over its whole periods in the last WINDOW of its hold.

    The first point reads the last FIRST_WINDOW of its longer hold. Each point needs at least
    one whole period inside its window, which a band at 230 MHz still gives."""
    ends = hold_ends(count)
    edges = measure.crossings(time, value, level, "rise")
    if time[-1] < ends[-1] - STEP:
        raise measure.MeasureError(f"the sweep ends at {time[-1] * 1e9:.2f} ns, before its last point")
    frequencies = []
    for index, end in enumerate(ends):
        window = FIRST_WINDOW if index == 0 else WINDOW
        inside = edges[(edges >= end - window) & (edges <= end)]
        if inside.size < 2:
            raise measure.MeasureError(f"point {index} holds {inside.size} rising edges, 2 needed")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def sweep_frequencies(folder, name, band, count, vdd):
    """Frequencies of every point of one band's stepped sweep, after checking that the run wrote it."""
    data = spice.read_wrdata(folder / f"{name}_band{band}.txt")
    if "time" not in data or "v(ph0)" not in data:
        raise spice.SpiceError(f"band {band}: time or v(ph0) was not written")
    return held_frequencies(data["time"], data["v(ph0)"], vdd / 2, count)


def stall_limit(points):
    """Processor seconds after which a deck of this many points counts as stalled.

    A normal point takes under 10 s of processor time, so the limit is several times any
    normal deck's. Processor time, unlike wall time, does not stretch when the machine is full."""
    return STALL_SECONDS + STALL_SECONDS_PER_POINT * points


def run_points(folder, includes, vdd, band, vctrls, name, temp, kick, stepped=True, step=STEP):
    """Run one deck of vctrl points and check its temperature.

    At ff, 1.71 V and -40 C the operating point under the 0.2 V kick falls back to ngspice's
    transient operating point at vctrl 0.855 V and never ends, while a 0.3 V kick solves every
    point there in seconds. A deck that uses several times the processor time of any normal one is therefore
    run once more with that kick."""
    text = deck(includes, vdd, band, vctrls, name, temp, kick, stepped, step)
    limit = stall_limit(len(vctrls))
    try:
        log = spice.run(text, folder, f"{name}_band{band}", cpu_seconds=limit)
    except spice.SpiceTimeout as error:
        if kick == STALL_KICK:
            raise
        print(f"band {band}: {error}, running it with a {STALL_KICK:g} V kick", flush=True)
        text = deck(includes, vdd, band, vctrls, name, temp, STALL_KICK, stepped, step)
        log = spice.run(text, folder, f"{name}_band{band}", cpu_seconds=limit)
    if temp is not None:
        check_temperature(log, temp, 1 if stepped else len(vctrls))


def measure_curves(folder, includes, vdd, bands, vctrls, name="vco", temp=None, jobs=1, stepped=True, step=STEP):
    """Simulate each band over vctrls and return {band: (vctrl, frequency in Hz)}.

    A band is one transient with vctrl stepped through its points, unless stepped is False,
    which gives every point its own operating point and transient. Up to jobs bands run at
    once, each in its own ngspice process."""
    folder = Path(folder)
    vctrls = [float(value) for value in vctrls]

    def one_band(band):
        where = "" if temp is None else f" at {float(temp):g} C"
        print(f"running band {band}{where} ...", flush=True)

        # Step vctrl upwards, which read within 0.1% of 300 ns runs of single points in band 7
        # at tt, where a falling sweep read 0.25% fast at 0.5 V
        if stepped:
            rising = sorted(vctrls)
            run_points(folder, includes, vdd, band, rising, name, temp, SMALL_KICK, stepped, step)
            try:
                frequencies = sweep_frequencies(folder, name, band, len(rising), vdd)
            except measure.MeasureError as error:
                print(f"band {band} did not run through its sweep ({error}), running it with a "
                      f"{LARGE_KICK:g} V kick", flush=True)
                retry = f"{name}_retry"
                run_points(folder, includes, vdd, band, rising, retry, temp, LARGE_KICK, stepped, step)
                frequencies = sweep_frequencies(folder, retry, band, len(rising), vdd)
            order = np.argsort(np.argsort(vctrls, kind="stable"), kind="stable")
            return np.array(vctrls), frequencies[order]
        run_points(folder, includes, vdd, band, vctrls, name, temp, SMALL_KICK, stepped, step)

        # Measure each point after the ring has settled, and run a point that did not start once more
        frequencies = []
        for index, vctrl in enumerate(vctrls):
            try:
                frequencies.append(point_frequency(folder, name, band, index, vdd))
            except measure.MeasureError as error:
                print(f"band {band} at {vctrl:.3f} V did not start ({error}), running it with a "
                      f"{LARGE_KICK:g} V kick", flush=True)
                retry = f"{name}_retry{index}"
                run_points(folder, includes, vdd, band, [vctrl], retry, temp, LARGE_KICK, stepped, step)
                frequencies.append(point_frequency(folder, retry, band, 0, vdd))
        return np.array(vctrls), np.array(frequencies)

    bands = list(bands)
    curves = dict(zip(bands, spice.run_all(one_band, bands, jobs)))

    # Write the curves beside the decks
    with open(folder / f"{name}_curves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_hz"])
        for band, (voltage, frequency) in curves.items():
            for v, f in zip(voltage, frequency):
                writer.writerow([band, f"{v:.4f}", f"{f:.6e}"])
    return curves
