"""Jitter estimate at a lock point"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import linear
from model import phase_noise as pn
from model import wander
from model.loop import SampledLoop
from sukvane import bias_chain, edge_noise, isf, noise_decks, ring_netlist

RING_NODES = 8
RING_STAGES = 4
OFFSET_HZ = 1e6
SOURCES = ("ring", "pump", "r1", "bias", "converter", "divider")

# Ring figure of merit to compare with
# 160 dB is a typical figure for CMOS ring oscillators, a few dB short of the lower limit on a
# ring's phase noise that Hajimiri, Limotyrakis and Lee derive in "Jitter and Phase Noise in Ring
# Oscillators" (IEEE JSSC 34(6), 1999), in the section on the phase noise of ring oscillators.
RING_MERIT_DB = 160.0


class JitterError(RuntimeError):
    pass


@dataclass
class Estimate:
    frequency: np.ndarray
    carrier_hz: float
    free_ring: np.ndarray
    shaped: dict
    jitter_s: dict
    total_s: float
    ring_power_w: float
    isf: isf.Isf
    pump_duty: float
    bias: bias_chain.Sensitivity
    bias_hz: float
    bias_shares: list
    edges: edge_noise.Estimate
    wander: wander.Wander
    linear_s: float


def log_interp(frequency, source_frequency, psd):
    """PSD at frequency, interpolated on log frequency and log level where it is positive."""
    psd = np.asarray(psd, dtype=float)
    if frequency[0] < source_frequency[0] * (1 - 1e-9) or frequency[-1] > source_frequency[-1] * (1 + 1e-9):
        raise JitterError("a noise sweep does not cover the integration band")
    floor = np.maximum(psd, 1e-300)
    value = np.exp(np.interp(np.log(frequency), np.log(source_frequency), np.log(floor)))
    return np.where(value <= 1e-299, 0.0, value)


def ring_noise(folder, includes, vdd, band, vctrl, carrier_hz, frequency, temp):
    """Free-running ring phase PSD at frequency, its Isf and the ring's power."""
    result, waveform = isf.run(folder / "isf", includes, vdd, band, vctrl, carrier_hz, temp)
    first_kick = isf.kick_times(result.period_s)[0]
    _, points = noise_decks.cycle_points(waveform["time"], waveform, result.period_s, first_kick)
    quiet = (waveform["time"] > first_kick - 4 * result.period_s) & (waveform["time"] < first_kick)
    bias = {node: float(np.mean(waveform[f"v({node})"][quiet])) for node in ring_netlist.bias_nodes()}
    sweep, white, flicker, tail_a = noise_decks.ring_stage_noise(folder / "ring_noise", includes, vdd, points,
                                                                 bias, carrier_hz)
    _, sensitivity = result.on_grid(len(points))
    low = np.array([log_interp(frequency, sweep, row) for row in flicker])
    free = pn.ring_phase_noise(sensitivity, white, low, frequency, RING_NODES)
    return free, result, RING_STAGES * vdd * tail_a


def estimate(folder, includes, params, band, code, divide, vctrl, temp):
    """Output phase noise by source and the integrated jitter at one lock point."""
    folder = Path(folder)
    model = SampledLoop(params)
    carrier = divide * params.fref_hz
    kvco = model.curves[band].slope(vctrl)
    up, dn = model.fine_currents(code)
    pump = (up + dn) / 2
    loop = linear.sampled_loop(pump, kvco, divide, params.r1_ohm, params.c1_f, params.c2_f, params.fref_hz)
    frequency = pn.offsets()
    low_pass, high_pass = pn.loop_shapes(loop, frequency)

    # Ring through its ISF
    free_ring, result, power = ring_noise(folder, includes, params.vdd, band, vctrl, carrier, frequency, temp)

    # Fine pump, up for the bleed's share of each period and idle otherwise
    sweep, on, idle = noise_decks.pump_noise(folder / "pump_noise", includes, params.vdd, code, vctrl)
    duty = min(1.0, max(0.0, params.fine_bleed_a / up))
    current = duty * log_interp(frequency, sweep, on) + (1 - duty) * log_interp(frequency, sweep, idle)
    pump_phase = pn.time_to_phase(pn.current_to_time(current, pump, params.fref_hz), carrier)

    # Bias chain into the ring as frequency noise, through each node's measured gain
    bias = bias_chain.measure_sensitivities(folder / "bias_steps", includes, params.vdd, band, vctrl, carrier, temp)
    sweep, bias_f, table = noise_decks.bias_noise(folder / "bias_noise", includes, params.vdd, band, vctrl,
                                                  bias.gains, temp)
    shares = bias_chain.device_shares(*bias_chain.read_table(table), OFFSET_HZ)
    bias_phase = pn.frequency_to_phase(log_interp(frequency, sweep, bias_f), frequency)
    bias_hz = math.sqrt(log_interp(np.array([OFFSET_HZ]), sweep, bias_f)[0])

    # R1 through the filter onto vctrl
    r1_v = pn.resistor_to_control(params.r1_ohm, params.c1_f, params.c2_f, params.temp_c, frequency)
    r1_phase = pn.control_to_phase(r1_v, kvco, frequency)

    # Converter and divider edges
    # A lane converter's edge noise reaches the output unshaped. The divider's and the ninth
    # converter's reach the detectors as the reference's would, and the ninth converter is taken
    # as a lane converter, whose load is heavier. Of a lane converter's two edges the noisier counts.
    # Kick on the ring's own period from the kicked transient, since the lock point's vctrl holds the
    # ring within a few parts in a thousand of the carrier, and a kick schedule on the carrier's
    # period drifts across the cycle over the run.
    edges = edge_noise.estimate(folder / "edges", includes, params.vdd, band, vctrl, 1 / result.period_s,
                                frequency, temp)
    lane = max((edges.converter[edge].total for edge in edge_noise.EDGES), key=lambda psd: float(np.sum(psd)))
    converter_phase = pn.time_to_phase(lane, carrier)
    divider_phase = pn.time_to_phase(edges.divider.total + lane, carrier)

    # Shape by the fine loop and integrate
    shaped = {"ring": free_ring * high_pass, "pump": pump_phase * low_pass,
              "r1": r1_phase * high_pass, "bias": bias_phase * high_pass,
              "converter": converter_phase, "divider": divider_phase * low_pass}
    jitter = {name: pn.integrated_jitter(frequency, psd, carrier) for name, psd in shaped.items()}
    linear_total = pn.integrated_jitter(frequency, sum(shaped.values()), carrier)

    # Add the dead-zone wander from a sampled run with the same loop noise
    drift = wander.run(params, band, code, divide, vctrl, frequency, free_ring + r1_phase + bias_phase,
                       pump_phase + divider_phase)
    jitter["wander"] = drift.wander_s
    total = math.sqrt(linear_total ** 2 + drift.wander_s ** 2)
    return Estimate(frequency, carrier, free_ring, shaped, jitter, total, power, result, duty, bias, bias_hz,
                    shares, edges, drift, linear_total)


def report(value):
    """Print the estimate's figures, each marked as an estimate."""
    print("jitter estimate from simulated sensitivities and device noise (ngspice has no periodic noise "
          "analysis, and its devices are silent in transient)")
    result = value.isf
    gamma_dc, gamma_rms = result.gamma_dc_rms()
    print(f"ring ISF at node p1 from {result.phase.size} kicks: period {result.period_s * 1e12:.1f} ps, "
          f"q_max {result.q_max_c * 1e15:.2f} fC, gamma_rms {gamma_rms:.3f}, "
          f"gamma_dc {gamma_dc:+.4f}, doubled kick off the single kicks' shift per charge by "
          f"{100 * result.doubled_error:.1f}% of the largest")
    print(f"fine pump on for {100 * value.pump_duty:.2f}% of each period against its bleed")
    bias = value.bias
    steps = ", ".join(f"{node} {change * 1e3:.2f} mV" for node, change in bias.offsets_v.items())
    print(f"ring bias steps at {bias.frequency_hz / 1e6:.2f} MHz: {steps}")
    for node, gain in bias.gains.items():
        print(f"sensitivity {node}: {bias_chain.format_gain(gain)} Hz/V")
    print(f"bias frequency noise at {OFFSET_HZ / 1e6:g} MHz: {value.bias_hz:.1f} Hz/sqrt(Hz) (estimate)")
    for device, share in value.bias_shares:
        print(f"bias share at {OFFSET_HZ / 1e6:g} MHz: {device} {100 * share:.1f}%")
    level = ring_level(value, OFFSET_HZ)
    expected = pn.level_from_merit(RING_MERIT_DB, OFFSET_HZ, value.carrier_hz, value.ring_power_w)
    merit = pn.figure_of_merit(level, OFFSET_HZ, value.carrier_hz, value.ring_power_w)
    print(f"ring_power_mw = {value.ring_power_w * 1e3:.3f}")
    print(f"ring_pn_1mhz_dbc = {level:.1f}")
    print(f"ring figure of merit {merit:.1f} dB, where {RING_MERIT_DB:.0f} dB would give {expected:.1f} dBc/Hz "
          f"at 1 MHz (estimate)")
    edge_noise.report(value.edges)
    drift = value.wander
    print(f"dead-zone wander from sampled runs of {drift.cycles} cycles (seed {drift.seed}): "
          f"{drift.jitter_dead_zone_s * 1e12:.3f} ps with the {drift.dead_zone_s * 1e12:.2f} ps dead zone, "
          f"{drift.jitter_zero_s * 1e12:.3f} ps without it, {drift.linear_s * 1e12:.3f} ps from the linear loop")
    for name in (*SOURCES, "wander"):
        print(f"jitter_{name}_ps = {value.jitter_s[name] * 1e12:.3f}")
    print("the detectors' own edge noise is not counted in jitter_ps")
    print(f"jitter_ps = {value.total_s * 1e12:.3f}")


def ring_level(value, offset_hz):
    """Free-running ring L(f) in dBc/Hz at offset_hz."""
    psd = float(np.exp(np.interp(math.log(offset_hz), np.log(value.frequency), np.log(value.free_ring))))
    return float(pn.dbc_per_hz(psd))


def write_csv(value, path):
    """Output phase noise by source in dBc/Hz, the file that the phase noise plot reads."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "ring_free_dbc", *[f"{name}_dbc" for name in SOURCES], "total_dbc"])
        total = sum(value.shaped.values())
        for index, frequency in enumerate(value.frequency):
            row = [value.free_ring[index]] + [value.shaped[name][index] for name in SOURCES] + [total[index]]
            writer.writerow([f"{frequency:.6e}", *[f"{pn.dbc_per_hz(level):.3f}" for level in row]])
