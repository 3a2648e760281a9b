#!/usr/bin/env python3
"""Phase noise plot by source"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = {
    "ring_free_dbc": ("ring, free running", ":"),
    "ring_dbc": ("ring", "-"),
    "pump_dbc": ("fine pump", "-"),
    "r1_dbc": ("R1", "-"),
    "bias_dbc": ("bias into the ring", "-"),
    "converter_dbc": ("lane converter", "-"),
    "divider_dbc": ("divider and its converter", "-"),
    "total_dbc": ("total", "--"),
}


def read_noise(path):
    """Columns of the model bench's phase noise file, each as an array."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run the model bench first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"frequency_hz", *COLUMNS} - set(reader.fieldnames or [])
        if missing:
            raise SystemExit(f"{path} has no column {', '.join(sorted(missing))}")
        rows = list(reader)
    if len(rows) < 2:
        raise SystemExit(f"{path} holds too few rows")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in ("frequency_hz", *COLUMNS)}
    except ValueError as error:
        raise SystemExit(f"{path} holds a value that is not a number: {error}") from error


def main():
    parser = argparse.ArgumentParser(description="Plot the output phase noise by source.")
    parser.add_argument("csv")
    parser.add_argument("--output", default="doc/plots/phase_noise_tt.png")
    parser.add_argument("--title", default="Output phase noise at 800 MHz by source, tt (estimate)")
    args = parser.parse_args()

    print(f"reading {args.csv}")
    data = read_noise(args.csv)

    # One line a source, the total dashed so that a dominant source shows beneath it
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for name, (label, style) in COLUMNS.items():
        width = 2.0 if name == "total_dbc" else 1.0
        colour = "black" if name == "total_dbc" else None
        axes.semilogx(data["frequency_hz"], data[name], style, linewidth=width, color=colour, label=label)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(args.title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
