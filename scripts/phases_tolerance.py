#!/usr/bin/env python3
"""Phases bench figures against reltol and time step"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from sukvane import spice
from sukvane.benches import phases
from sukvane.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = [("1e-3", "5p"), ("1e-4", "5p"), ("1e-4", "2p"), ("1e-5", "1p")]


def rerun(source, folder, reltol, step):
    """Run a signoff run deck of the phases bench again at another reltol and step."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    deck = (source / "run.sp").read_text()
    deck, options = re.subn(r"(?m)^(\.option seed=\S+).*$", rf"\1 reltol={reltol}", deck)
    deck, runs = re.subn(r"(?m)^tran \S+ (\S+) 0 \S+$", rf"tran {step} \1 0 {step}", deck)
    if options != 1 or runs != 1:
        raise spice.SpiceError(f"{source / 'run.sp'} has {options} option and {runs} tran lines, one of each expected")
    spice.run(deck, folder, "run")
    data = spice.read_wrdata(folder / "phases.txt")
    return phases.figures(data, float(re.search(r"(?m)^\.param vdd=(\S+)", deck)[1]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a run folder of the phases bench (run.sp, cells.spice)")
    arguments = parser.parse_args()

    # Run every case and print its figures beside the first
    results = {}
    for reltol, step in CASES:
        print(f"running reltol {reltol}, step {step}", flush=True)
        results[(reltol, step)] = rerun(arguments.run, ROOT / "build" / "phases_tolerance" / f"reltol{reltol}_step{step}", reltol, step)
    first = results[CASES[0]]
    for (reltol, step), figures in results.items():
        moved = max(abs(figures[name] - first[name]) for name in ("spacing_error_ps", "duty_min_pct", "duty_max_pct"))
        print(f"reltol {reltol:>5} step {step:>3}: " + ", ".join(f"{name} {value:.3f}" for name, value in figures.items())
              + f" (largest move {moved:.3f})")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MeasureError, OSError) as error:
        print(f"phases tolerance failed: {error}", file=sys.stderr)
        sys.exit(1)
