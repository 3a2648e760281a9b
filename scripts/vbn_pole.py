#!/usr/bin/env python3
"""Pole of the ring's tail bias"""

import argparse
import math
import re
import sys
from pathlib import Path

from sukvane import spice, vco_curve

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("bias_gen", "vco_ctrl", "ring_core", "phase_buf")
DIODE = "xctrl.xndiode"
GATES = ["xring.xtailt1", "xring.xtailt2", "xring.xtailt3", "xring.xtailt4", "xctrl.xndiode", "xctrl.xrtailt"]
DRAINS = ["xctrl.xout", "xctrl.xpdvbn", "xctrl.xndiode"]
CROSSOVER_HZ = 1.75e6


def device(instance):
    """ngspice name of the transistor inside one kit device instance."""
    model = "msky130_fd_pr__pfet_01v8_lvt" if instance.endswith("xout") else "msky130_fd_pr__nfet_01v8"
    return f"@m.{instance}.{model}"


def deck(header, vdd, vctrl, band):
    """Operating point of the oscillator and its bias at one vctrl, printing vbn's gm and capacitances."""
    includes = "\n".join([f".include {header}"] + [f".include {ROOT / 'circuits' / f'{cell}.spice'}" for cell in CELLS])
    bits = [((band >> bit) & 1) * vdd for bit in range(vco_curve.BAND_BITS)]
    lines = vco_curve.oscillator_lines(includes, vdd, "Tail bias pole", None, f"{vctrl:g}", bits, vco_curve.SMALL_KICK)
    names = [f"{device(DIODE)}[gm]"]
    names += [f"{device(name)}[cgg]" for name in GATES]
    names += [f"{device(name)}[cdd]" for name in DRAINS]
    lines += [".control", "op", *[f"print {name}" for name in names], "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def read_values(log, names):
    """Values that the op printed, one a name, or raise."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, flags=re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise spice.SpiceError(f"{name} was not printed once")
        values[name] = float(found[0])
    return values


def pole_hz(values, names):
    """gm of the diode over every gate and drain capacitance on vbn, in Hz."""
    gm = values[names[0]]
    capacitance = sum(abs(values[name]) for name in names[1:])
    if not gm > 0 or not capacitance > 0:
        raise spice.SpiceError(f"gm {gm} S and {capacitance} F give no pole")
    return gm / (2 * math.pi * capacitance), gm, capacitance


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header", help="the corner's header.spice from a signoff run folder")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vctrl", type=float, default=0.5, help="the window's low end, where vbn carries least current")
    parser.add_argument("--band", type=int, default=15)
    parser.add_argument("--out", default=str(ROOT / "build" / "vbn_pole"))
    arguments = parser.parse_args()
    header = Path(arguments.header).resolve()
    if not header.is_file():
        raise spice.SpiceError(f"{header} is missing")

    # Solve the operating point and read the diode's gm and the capacitance on vbn
    text, names = deck(header, arguments.vdd, arguments.vctrl, arguments.band)
    name = f"pole_{arguments.vdd:g}v_{arguments.vctrl:g}"
    log = spice.run(text, Path(arguments.out), name)
    values = read_values(log, names)
    pole, gm, capacitance = pole_hz(values, names)
    print(f"gm {gm * 1e6:.1f} uS against {capacitance * 1e15:.0f} fF on vbn: pole {pole / 1e6:.1f} MHz, "
          f"{pole / CROSSOVER_HZ:.1f} times the fine crossover of {CROSSOVER_HZ / 1e6:g} MHz")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, OSError) as error:
        print(f"vbn pole failed: {error}", file=sys.stderr)
        sys.exit(1)
