#!/usr/bin/env python3
"""Phase step plot"""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the loop bench's step response, transistors and model")
    parser.add_argument("data", help="step_response.npz written by the loop bench")
    parser.add_argument("--output", default="doc/plots/step_tt.png")
    parser.add_argument("--title", default=None)
    arguments = parser.parse_args()

    # Read the run
    print(f"reading {arguments.data} ...")
    run = np.load(arguments.data)
    period_ns = float(run["period_s"]) * 1e9
    step_ps = float(run["step_s"]) * 1e12
    transistor = run["transistor_s"] * 1e12
    model = run["model_s"] * 1e12
    time_ns = np.arange(transistor.size) * period_ns
    gap = np.max(np.abs(transistor - model)) / step_ps * 100

    # Draw both responses and their difference
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=100,
                                gridspec_kw={"height_ratios": [3, 1]})
    axes[0].plot(time_ns, transistor, ".-", markersize=3, linewidth=0.8, label="schematic transistor loop")
    axes[0].plot(time_ns, model, ".-", markersize=3, linewidth=0.8, label="sampled model")
    axes[0].axhline(step_ps, linewidth=0.6, color="grey")
    axes[0].set_ylabel("feedback movement (ps)")
    axes[0].legend(loc="lower right", fontsize="small")
    axes[1].plot(time_ns, (model - transistor) / step_ps * 100, ".-", markersize=3, linewidth=0.8,
                 color="tab:red")
    axes[1].set_ylabel("model - transistors (%)")
    axes[1].set_xlabel("time after the step (ns)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    title = arguments.title or (f"1 ns reference step at {run['corner']}, band {int(run['band'])}, "
                                f"largest gap {gap:.1f}%")
    figure.suptitle(title)
    figure.tight_layout()

    # Write the image
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
