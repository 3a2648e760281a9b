#!/usr/bin/env python3
"""Converter and divider edge noise at one lock point"""

import argparse
import sys
from pathlib import Path

from model import phase_noise as pn
from scripts.vco_drift import CORNERS, model_lines
from sukvane import edge_noise, spice

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("bias_gen", "vco_ctrl", "ring_core", "phase_buf", "div678", "pfd_seq", "pfd_pre", "div4")
TEMPS = {"tt": 27.0, "ss": 125.0, "ff": -40.0, "ss_lowrc": 125.0, "ff_highrc": -40.0}


def includes(corner):
    """Model lines of a corner and the schematic netlists of every cell the decks use."""
    process, _, res, cap = CORNERS[corner]
    lines = model_lines(process, res, cap)
    for cell in CELLS:
        path = ROOT / "circuits" / f"{cell}.spice"
        if not path.is_file():
            raise spice.SpiceError(f"{path} is missing")
        lines.append(f".include {path}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="converter and divider edge noise at one lock point (schematic)")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--carrier", type=float, default=800e6, help="lock frequency in Hz")
    parser.add_argument("--temp", type=float, help="temperature, default the corner's own")
    parser.add_argument("--clock-check", action="store_true",
                        help="also read the ninth converter's edges into the divider, to set beside the kit clock's")
    parser.add_argument("--out", required=True, help="run folder")
    arguments = parser.parse_args(argv)

    _, vdd, _, _ = CORNERS[arguments.corner]
    temp = TEMPS[arguments.corner] if arguments.temp is None else arguments.temp
    print(f"edge noise at {arguments.corner}, {vdd:g} V, {temp:g} C, band {arguments.band}, vctrl "
          f"{arguments.vctrl:.3f} V, {arguments.carrier * 1e-6:g} MHz (schematic)", flush=True)
    value = edge_noise.estimate(Path(arguments.out).resolve(), includes(arguments.corner), vdd, arguments.band,
                                arguments.vctrl, arguments.carrier, pn.offsets(), temp)
    edge_noise.report(value)

    # Read the ninth converter's edges into the divider
    if arguments.clock_check:
        rise, fall, delay = edge_noise.clock_edges(Path(arguments.out).resolve() / "clock", includes(arguments.corner),
                                                   vdd, arguments.band, arguments.vctrl, arguments.carrier, temp)
        print(f"ninth converter into the divider: 20-80% rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps, "
              f"fb {delay * 1e12:.1f} ps after it")
    spice.print_processor_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
