"""Device noise decks"""

from pathlib import Path

import numpy as np

from sukvane import ring_netlist, spice, vco_curve

INPUTS = ("Xin1a", "Xin1b")
LOADS = ("Xdiode_n1", "Xbias_n1", "Xdiode_p1", "Xbias_p1")
SHARED_NODES = ("vdd", "vss", *ring_netlist.BIAS_NODES)
SWEEP = "dec 10 1e3 2e9"
CYCLE_POINTS = 16
BIAS_OUTPUT = "fbias"


class NoiseDeckError(RuntimeError):
    pass


def noise_lines(analyses, sweep=SWEEP, first=()):
    """Control lines that run first, then each (output, input source, file) noise analysis and
    write its spectra. A fourth item names a file for the analysis's device table.

    Every noise analysis makes two plots, the spectra first, so the k-th one's spectra are in
    plot noise(2k+1)."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", *first]
    for index, (output, source, name, *table) in enumerate(analyses):
        # Ask for a summary at every point, since only then does ngspice keep each device's spectrum
        summary = " 1" if table else ""
        lines += [f"noise {output} {source} {sweep}{summary}", f"setplot noise{2 * index + 1}",
                  f"wrdata {name} onoise_spectrum inoise_spectrum"]
        if table:
            lines.append(f"wrdata {table[0]} all")
    return lines + ["quit", ".endc", ".end"]


def read_spectrum(path, column="onoise_spectrum"):
    """(frequency, PSD) of a written noise spectrum, squared from ngspice's unit per root hertz."""
    data = spice.read_wrdata(path)
    if "frequency" not in data or column not in data:
        raise NoiseDeckError(f"{path} holds no frequency or {column}")
    frequency = data["frequency"]
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise NoiseDeckError(f"{path} holds no rising frequency sweep")
    return frequency, data[column] ** 2


def stage_devices(text=None):
    """Names of the ring's first-stage devices, with its tails as the schematic has them."""
    return (*INPUTS, *ring_netlist.stage_tails(text), *LOADS)


def stage_lines(text=None):
    """Device lines of the ring's first stage, from the schematic."""
    names = stage_devices(text)
    found = {}
    for line in ring_netlist.body(text)[1]:
        if line.split()[0] in names:
            found[line.split()[0]] = line
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseDeckError(f"ring_core has no {', '.join(missing)}")
    return [found[name] for name in names]


def renamed(line, suffix):
    """A device line with its instance name and its own stage nodes given suffix."""
    words = line.split()
    words[0] += suffix
    for index in range(1, 5):
        if words[index].lower() not in SHARED_NODES:
            words[index] += suffix
    return " ".join(words)


def ring_stage_deck(includes, vdd, points, bias, text=None):
    """One copy of the ring's first stage at each operating point across the cycle.

    points holds v(n1), v(p1), v(n4), v(p4) at each cycle point, and bias the voltage of each
    bias node. Each copy holds its outputs at those voltages by sources, and the noise current
    into p1 is read as the current of its holding source, through a 1 ohm current-controlled
    source. The band capacitors and their switches are left out, so their switches' noise is
    not counted."""
    devices = stage_lines(text)

    # Hold every bias node that a stage device reaches
    used = {word.lower() for line in devices for word in line.split()[1:5]} & set(ring_netlist.BIAS_NODES)
    missing = sorted(used - set(bias))
    if missing:
        raise NoiseDeckError(f"no voltage for {', '.join(missing)}, which the ring stage reaches")
    lines = ["* Ring stage noise across the cycle", includes, "",
             f"vsupply vdd 0 dc {vdd} ac 1", "vground vss 0 0"]
    lines += [f"vbias_{node} {node} 0 {bias[node]:.5f}" for node in ring_netlist.BIAS_NODES if node in used]
    analyses = []
    for index, (n1, p1, n4, p4) in enumerate(points):
        suffix = f"_{index}"
        lines += ["", f"vn4{suffix} n4{suffix} 0 {n4:.5f}", f"vp4{suffix} p4{suffix} 0 {p4:.5f}",
                  f"vn1{suffix} n1{suffix} 0 {n1:.5f}", f"vp1{suffix} p1{suffix} 0 {p1:.5f}",
                  f"hsense{suffix} sense{suffix} 0 vp1{suffix} 1"]
        lines += [renamed(line, suffix) for line in devices]
        analyses.append((f"v(sense{suffix})", "vsupply", f"ring_noise{suffix}.txt"))
    lines += ["", ".options rshunt=1e12"]
    first = ["op", "print i(vground)"]
    return "\n".join(lines + noise_lines(analyses, first=first)) + "\n"


def cycle_points(time, values, period_s, end, count=CYCLE_POINTS):
    """Node voltages at count evenly spaced points of the cycle that ends at end.

    values maps each name to its waveform; the first point is the rising zero crossing of
    p1 minus n1 at the start of that cycle."""
    difference = values["v(p1)"] - values["v(n1)"]
    rising = time[:-1][(difference[:-1] <= 0) & (difference[1:] > 0)]
    rising = rising[rising < end - period_s]
    if rising.size == 0:
        raise NoiseDeckError("no whole cycle before the first kick")
    start = rising[-1]
    grid = start + np.arange(count) / count * period_s
    return grid, [[float(np.interp(t, time, values[name])) for name in ("v(n1)", "v(p1)", "v(n4)", "v(p4)")]
                  for t in grid]


def ring_stage_noise(folder, includes, vdd, points, bias, carrier_hz):
    """White and low-frequency noise current PSDs (A^2/Hz) into p1 at each cycle point.

    The white level is read at the carrier, near which it is upconverted. The rest, at each
    frequency of the sweep, is the low-frequency part. Returns the sweep's frequencies, the
    white level at each point, the low-frequency part, one row a point, and the mean tail current
    over the cycle in A."""
    text = ring_stage_deck(includes, vdd, points, bias)
    log = spice.run(text, folder, "ring_noise")
    tail = abs(spice.measured(log, "i(vground)")) / len(points)
    white, flicker, frequency = [], [], None
    for index in range(len(points)):
        frequency, psd = read_spectrum(folder / f"ring_noise_{index}.txt")
        level = float(np.exp(np.interp(np.log(carrier_hz), np.log(frequency), np.log(psd))))
        white.append(level)
        flicker.append(np.maximum(psd - level, 0.0))
    return frequency, np.array(white), np.array(flicker), tail


def held_control(lines):
    """Oscillator deck lines with vctrl held by vtune, without the tuning source's resistor.

    The filter's capacitors hold vctrl in the loop, so the resistor stands for nothing here."""
    kept = []
    for line in lines:
        if line.startswith("xsource "):
            continue
        if line.startswith("vtune tune 0 "):
            line = f"vtune vctrl 0 dc {line.split()[-1]} ac 1"
        kept.append(line)
    if not any(line.startswith("vtune vctrl 0") for line in kept):
        raise NoiseDeckError("the oscillator deck no longer drives vctrl from vtune")
    return kept


def frequency_source(lines, gains, text=None):
    """B source whose voltage is each of the ring's bias nets times its gain, summed."""
    nets = ring_netlist.instance_nets(lines[ring_netlist.instance_index(lines)], text)
    nodes = ring_netlist.bias_nodes(text)
    if sorted(gains) != sorted(nodes):
        raise NoiseDeckError(f"gains for {', '.join(sorted(gains))}, but the ring's bias nodes are {', '.join(nodes)}")
    terms = " + ".join(f"({gains[node]:.6e})*v({nets[node]})" for node in nodes)
    return f"bfrequency {BIAS_OUTPUT} 0 v={terms}"


def bias_deck(includes, vdd, band, vctrl, gains, temp=None):
    """The oscillator deck with vctrl held by a source, and the ring's frequency noise from its
    bias nodes as the output.

    gains maps each bias node to the ring's frequency sensitivity in Hz/V. The output is a
    B source that weighs each node by its gain, so its volts stand for hertz and the nodes'
    correlations are kept. KLU is left out because it breaks .noise, and so is .save, which
    leaves .noise nothing to write. The ring sits at its balanced operating point, which loads
    the bias nodes as the running ring does on average."""
    bits = [(band >> bit) & 1 for bit in range(vco_curve.BAND_BITS)]
    lines = vco_curve.oscillator_lines(includes, vdd, f"Bias noise into the ring, band {band}", temp,
                                       f"{vctrl:.4f}", [value * vdd for value in bits], vco_curve.SMALL_KICK)
    lines = [line for line in held_control(lines)
             if not line.startswith(".save") and line.strip() != ".options klu"]

    lines += [frequency_source(lines, gains), ""]
    analysis = (f"v({BIAS_OUTPUT})", "vtune", "bias_noise.txt", "bias_devices.txt")
    return "\n".join(lines + noise_lines([analysis])) + "\n"


def bias_noise(folder, includes, vdd, band, vctrl, gains, temp=None):
    """The ring's frequency noise from its bias nodes as (frequency, Hz^2/Hz, device table path)."""
    folder = Path(folder)
    spice.run(bias_deck(includes, vdd, band, vctrl, gains, temp), folder, "bias_noise")
    frequency, psd = read_spectrum(folder / "bias_noise.txt")
    return frequency, psd, folder / "bias_devices.txt"


def pump_deck(includes, vdd, code, vctrl):
    """The fine pump at code with its own bias_gen, once with up on and once idle, each output
    held at vctrl, and its noise current read through a 1 ohm current-controlled source."""
    lines = ["* Fine pump noise", includes, "", f"vsupply vdd 0 dc {vdd} ac 1", "vlow low 0 0", f"vhigh high 0 {vdd}",
             f"vcode0 c0 0 {vdd * (code & 1)}", f"vcode1 c1 0 {vdd * (code >> 1 & 1)}"]
    analyses = []
    for state, up in (("on", True), ("idle", False)):
        upf, upfb = ("high", "low") if up else ("low", "high")
        lines += ["", f"xbias_{state} vdd 0 low nbias_{state} pbias_{state} ncp_{state} pcp_{state} bias_gen",
                  f".nodeset v(pcp_{state})={vdd - 1.15:.3f} v(ncp_{state})=0.65 v(nbias_{state})=0.78",
                  f"xpump_{state} vdd 0 ncp_{state} pcp_{state} c0 c1 {upf} {upfb} low high high low high "
                  f"out_{state} cp_fine",
                  f"vhold_{state} out_{state} 0 {vctrl:.4f}",
                  f"hsense_{state} sense_{state} 0 vhold_{state} 1"]
        analyses.append((f"v(sense_{state})", "vsupply", f"pump_noise_{state}.txt"))
    lines += ["", ".options rshunt=1e12"]
    return "\n".join(lines + noise_lines(analyses)) + "\n"


def pump_noise(folder, includes, vdd, code, vctrl):
    """Output current noise of the fine pump with up on and idle, as (frequency, on, idle) in A^2/Hz."""
    spice.run(pump_deck(includes, vdd, code, vctrl), folder, "pump_noise")
    frequency, on = read_spectrum(folder / "pump_noise_on.txt")
    idle_frequency, idle = read_spectrum(folder / "pump_noise_idle.txt")
    if not np.allclose(frequency, idle_frequency):
        raise NoiseDeckError("the two pump spectra have different sweeps")
    return frequency, on, idle
