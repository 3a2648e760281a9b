#!/usr/bin/env python3
"""Tuning curve plot"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sukvane import vco_curve


def read_curves(path):
    """Return {band: (vctrl, frequency in MHz)} from a tuning CSV."""
    return {band: (control, frequency / 1e6) for band, (control, frequency) in vco_curve.read_curves(path).items()}


def main():
    parser = argparse.ArgumentParser(description="Plot oscillator tuning curves.")
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--title", default="Tuning curves, schematic at tt")
    args = parser.parse_args()

    print(f"reading {args.csv}")
    curves = read_curves(args.csv)

    # Draw one line a band and mark the output range
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    for band, (control, frequency) in curves.items():
        axes.plot(control, frequency, marker=".", label=f"band {band}")
    for target in (600, 800):
        axes.axhline(target, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(args.title)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
