#!/usr/bin/env python3
"""Ring spacing sensitivity to threshold mismatch"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from sukvane import measure, spice
from sukvane.benches import phases as phases_bench

ROOT = Path(__file__).resolve().parents[1]
RING = ROOT / "circuits" / "ring_core.spice"
DECK = ROOT / "benches" / "phases.sp"
CELLS = ("bias_gen", "vco_ctrl", "phase_buf", "div678")
MODELS = "sky130A/libs.tech/combined/continuous"
GROUPS = {"tail": r"Xtail[ft]?\d", "input": r"Xin\d[ab]", "diode load": r"Xdiode_[pn]\d", "bias load": r"Xbias_[pn]\d"}
CPU_SECONDS = 1200
STOP = 12e-9
STAGES = 4


class KitError(ValueError):
    pass


def _subckt_text(models, device):
    """Text of one device's subcircuit in the kit's continuous models, with continuations joined."""
    found = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends", models, flags=re.MULTILINE | re.DOTALL)
    if not found:
        raise KitError(f"{device} is not in the kit's models")
    # Drop comments before joining, since a comment may sit between a line and its continuation
    lines = [line for line in found.group(0).splitlines() if not line.lstrip().startswith("*")]
    return re.sub(r"\n\+", " ", "\n".join(lines))


def _assignments(text):
    """name = {expression} or name = value pairs of a parameter line."""
    return dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[-+0-9.eE]+)", text))


def _expression(value):
    return value.strip("{}'").replace("^", "**")


class _Names(dict):
    """Names of a kit expression: unknown corner shifts are 0, and AGAUSS gives the sample."""

    def __missing__(self, key):
        if key.startswith("sw_") and not key.startswith("sw_mm_"):
            return 0.0
        raise KitError(f"the kit's expression needs {key}")


def threshold_sigma(models, global_text, device, width, length):
    """Sigma of delvto in volts that the kit's mismatch term gives one device of width x length um."""
    text = _subckt_text(models, device)
    params = _assignments(" ".join(line for line in text.splitlines() if line.lstrip().startswith((".param", "+"))))
    model_line = [line for line in text.splitlines() if "delvto" in line and not line.startswith("*")]
    if len(model_line) != 1:
        raise KitError(f"{device} does not set delvto exactly once")
    delvto = _expression(re.search(r"delvto\s*=\s*(\{[^}]*\}|'[^']*')", model_line[0]).group(1))
    constants = {name: float(value) for name, value in re.findall(r"(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", global_text)}

    def value(sample):
        names = _Names(constants, l=length, w=width, mult=1.0, nf=1.0, mismatch_factor=1.0, MC_MM_SWITCH=1.0,
                       sqrt=math.sqrt, AGAUSS=lambda mean, sigma, count: sample)
        for name in ("swx_vth", "swx_vth_mm"):
            if name in params:
                names[name] = eval(_expression(params[name]), {"__builtins__": {}}, names)
        return eval(delvto, {"__builtins__": {}}, names)

    sigma = abs(value(1.0) - value(0.0))
    if not sigma > 0:
        raise KitError(f"{device} carries no threshold mismatch in the kit")
    return sigma


def ring_devices(text):
    """(name, gate, model, w, l, group) of every ring device in a mismatch group."""
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].startswith("X"):
            continue
        group = [name for name, pattern in GROUPS.items() if re.fullmatch(pattern, fields[0])]
        if not group:
            continue
        sizes = dict(field.split("=") for field in fields[6:] if "=" in field)
        devices.append((fields[0], fields[2], fields[5], float(sizes["w"]), float(sizes["l"]), group[0]))
    found = {group for *_, group in devices}
    if found != set(GROUPS):
        raise KitError(f"ring_core lacks the groups {sorted(set(GROUPS) - found)}")
    return devices


def shifted_ring(text, name, shift):
    """ring_core with one device's threshold raised by shift volts, through a source in its gate.

    A higher nfet threshold is a lower gate drive, and a higher pfet threshold magnitude is a
    gate pulled towards its source, so the sign follows the device's kind."""
    if name is None:
        return text
    lines = text.splitlines()
    index = [number for number, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(index) != 1:
        raise KitError(f"{name} is not in ring_core exactly once")
    fields = lines[index[0]].split()
    gate = fields[2]
    drive = -shift if "nfet" in fields[5] else shift
    fields[2] = f"gshift_{name}"
    lines[index[0]] = " ".join(fields)
    lines.insert(index[0] + 1, f"Vshift_{name} gshift_{name} {gate} {drive:.6g}")
    return "\n".join(lines)


def deck(header, ring, name, stop=STOP):
    """Phases deck at the corner's own band and vctrl, with the given ring and no mismatch.

    stop is the end of the transient in seconds. The bench's 12 ns holds too few cycles
    after the start-up for a ring far under 800 MHz."""
    if not stop >= STOP:
        raise ValueError(f"a run of {stop * 1e9:g} ns is shorter than the bench's {STOP * 1e9:g} ns")
    body = DECK.read_text()
    body = body.replace(".include phases_point.spice", f".include {ROOT / 'benches' / 'phases_point.spice'}")
    body = body[:body.index(".control")]
    lines = [f"* Ring sensitivity, {name}", f".include {header}", spice.kit_cells()]
    lines += [f".include {ROOT / 'circuits' / f'{cell}.spice'}" for cell in CELLS]
    lines += [ring, body, ".control",
              f"tran 5p {stop * 1e9:g}n 0 5p",
              f"wrdata {name}.txt " + " ".join(f"v({node})" for pair in phases_bench.RING_INPUTS[:4] for node in pair),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_spacings(path):
    """The eight spacings of the ring's differential crossings, in ps, from one run."""
    data = spice.read_wrdata(path)
    return np.array(phases_bench.ring_figures(data).spacings_ps)


def contributions(nominal, shifted):
    """rms change of the eight spacings that each one-sigma shift gives, in ps."""
    return {name: float(np.sqrt(np.mean((spacings - nominal) ** 2))) for name, spacings in shifted.items()}


def group_sigma(devices, changes, repeat=1):
    """Spacing sigma of each group, the root sum of squares of its devices' changes.

    repeat counts each measured device that many times, for stages that were not simulated."""
    totals = {}
    for name, *_, group in devices:
        totals[group] = totals.get(group, 0.0) + repeat * changes[name] ** 2
    return {group: math.sqrt(value) for group, value in totals.items()}


def first_stage(devices):
    """The devices of stage 1, which stand for all four identical and equally loaded stages."""
    chosen = [entry for entry in devices if re.search(r"1[ab]?$", entry[0])]
    if len(chosen) * STAGES != len(devices):
        raise KitError(f"stage 1 holds {len(chosen)} of {len(devices)} devices, not a quarter")
    return chosen


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header", help="the corner's header.spice from a signoff run folder")
    parser.add_argument("--out", default=str(ROOT / "build" / "ring_sensitivity"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--stop", type=float, default=STOP * 1e9,
                        help="end of each transient in ns, at least the bench's 12")
    parser.add_argument("--first-stage", action="store_true",
                        help="move stage 1's devices only and count each four times")
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(arguments.header).resolve()
    if not header.is_file():
        raise OSError(f"{header} is missing")

    # Each device's own sigma from the kit
    kit = spice.kit_root() / MODELS
    models = (kit / "models_fet.spice").read_text()
    global_text = (kit / "models_global.spice").read_text()
    ring_text = RING.read_text()
    devices = ring_devices(ring_text)
    repeat = 1
    if arguments.first_stage:
        devices, repeat = first_stage(devices), STAGES
    sigmas = {name: threshold_sigma(models, global_text, model, w, l) for name, _, model, w, l, _ in devices}
    for name, _, model, w, l, group in devices:
        print(f"{name} ({group}, {w:g}/{l:g}): sigma {sigmas[name] * 1e3:.2f} mV", flush=True)

    # Nominal ring, then one device at a time moved by its sigma
    runs = [("nominal", None)] + [(name, name) for name, *_ in devices]

    def one(item):
        label, name = item
        ring = shifted_ring(ring_text, name, sigmas.get(name, 0.0))
        spice.run(deck(header, ring, label, arguments.stop * 1e-9), folder, label,
                  cpu_seconds=CPU_SECONDS * arguments.stop * 1e-9 / STOP)
        return ring_spacings(folder / f"{label}.txt")

    results = dict(zip([label for label, _ in runs], spice.run_all(one, runs, arguments.jobs)))
    nominal = results.pop("nominal")
    print("nominal ring spacings (ps): " + " ".join(f"{value:.2f}" for value in nominal))

    # Each device's share, and each group's
    changes = contributions(nominal, results)
    for name, *_ in devices:
        print(f"{name}: {changes[name]:.3f} ps rms for one sigma")
    groups = group_sigma(devices, changes, repeat)
    for group, value in groups.items():
        print(f"group {group}: {value:.3f} ps")
    print(f"ring spacing sigma from all groups: {math.sqrt(sum(value ** 2 for value in groups.values())):.3f} ps")
    spice.print_processor_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KitError, measure.MeasureError, spice.SpiceError, OSError, ValueError) as error:
        print(f"ring sensitivity failed: {error}", file=sys.stderr)
        sys.exit(1)
