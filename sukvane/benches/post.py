"""Deck post-processing"""

import os
import sys
from pathlib import Path

from sukvane import spice
from sukvane.measure import MeasureError


def read_run(file_name, progress):
    """The deck's written waveforms and the corner's supply, from $SIGNOFF_DIR and $SIGNOFF_VDD."""
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise spice.SpiceError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    print(progress, flush=True)
    return spice.read_wrdata(Path(folder) / file_name), float(vdd)


def print_figures(figures, decimals=None):
    """Print each figure as 'name = value', three decimals unless decimals names another count."""
    for name, value in figures.items():
        print(f"{name} = {value:.{(decimals or {}).get(name, 3)}f}")


def run(main, what):
    """Run a post script's main, and exit 1 with a message when its measurement fails."""
    try:
        main()
    except (spice.SpiceError, MeasureError, KeyError, ValueError) as error:
        print(f"{what} failed: {error}", file=sys.stderr)
        sys.exit(1)
