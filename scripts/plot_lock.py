#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the loop bench's lock transient")
    parser.add_argument("data", help="loop_lock.npz written by the loop bench")
    parser.add_argument("--output", default="doc/plots/lock_tt.png")
    parser.add_argument("--title", default="Schematic transistor loop at tt")
    arguments = parser.parse_args()

    # Read the run
    print(f"reading {arguments.data} ...")
    run = np.load(arguments.data)
    time_us = run["time"] * 1e6
    release_us = float(run["release"]) * 1e6
    edges_us = run["ref_edges"] * 1e6
    offsets_ns = run["offsets"] * 1e9

    # Draw three panels on one time axis
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6), dpi=100)
    axes[0].plot(time_us, run["vctrl"], linewidth=0.8, label="vctrl")
    if "c1" in run.files:
        axes[0].plot(time_us, run["c1"], linewidth=0.8, color="tab:orange", label="C1 node")
        axes[0].legend(loc="lower right", fontsize="small")
    axes[0].set_ylabel("vctrl (V)")
    axes[1].plot(time_us, run["lc"], linewidth=0.8, color="tab:green")
    axes[1].set_ylabel("lc (V)")
    axes[2].plot(edges_us, offsets_ns, ".", markersize=3, color="tab:red")
    axes[2].axhline(float(run["final_offset"]) * 1e9, linewidth=0.6, color="grey")
    axes[2].set_ylabel("fb - ref (ns)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.axvline(release_us, linewidth=0.6, linestyle="--", color="grey")
        if "step_time" in run.files:
            axis.axvline(float(run["step_time"]) * 1e6, linewidth=0.6, linestyle=":", color="grey")
        axis.grid(True, linewidth=0.3)
    figure.suptitle(arguments.title)
    figure.tight_layout()

    # Write the image
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
