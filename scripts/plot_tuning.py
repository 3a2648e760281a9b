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
    # Sixteen bands take a graded colour and a number at their right end, so that
    # neighbours stay apart where their curves overlap.
    figure, axes = plt.subplots(figsize=(8, 5.5), dpi=100)
    colours = plt.get_cmap("viridis")
    last = max(max(curves), 1)
    for band, (control, frequency) in curves.items():
        colour = colours(band / last)
        axes.plot(control, frequency, marker=".", markersize=3, linewidth=1, color=colour, label=f"band {band}")
        axes.annotate(str(band), (control[-1], frequency[-1]), xytext=(3, 0), textcoords="offset points",
                      fontsize=6, color=colour, va="center")
    for target in (600, 800):
        axes.axhline(target, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(args.title)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="upper left", bbox_to_anchor=(1.04, 1.0), borderaxespad=0)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
