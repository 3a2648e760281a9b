#!/usr/bin/env python3
"""Reference spur against record length and the spectrum floor"""

import argparse
import sys
from pathlib import Path

import numpy as np

from sukvane import measure

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 8
RECORDS = (10, 15, 20, 25)


def floor_dbc(lines, periods, multiple=DIVIDE):
    """Median level in dBc of the bins from half to one and a half times the carrier that no
    reference harmonic's window reaches."""
    (lines,) = measure._series(lines, names=("lines",))
    carrier = multiple * periods
    if lines.size <= 3 * carrier // 2 or not lines[carrier] > 0:
        raise measure.MeasureError("the spectrum does not reach one and a half times a positive carrier")
    bins = np.arange(carrier // 2, 3 * carrier // 2 + 1)
    distance = np.abs((bins + periods // 2) % periods - periods // 2)
    quiet = lines[bins[distance > 1]]
    if quiet.size == 0 or np.any(quiet <= 0):
        raise measure.MeasureError("no bin between the reference harmonics holds a level")
    return float(20 * np.log10(np.median(quiet) / lines[carrier]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="locked_run.npz of a loop bench run")
    arguments = parser.parse_args()

    # Plain run's output and its whole periods in lock
    saved = np.load(arguments.run)
    time_s, output = saved["time"], saved["output"]
    stop = float(time_s[-1])
    most = int(np.floor((stop - float(saved["lock_start"])) / PERIOD + 1e-9))
    print(f"{arguments.run}: {time_s.size} points, {most} whole reference periods in lock")

    # Sidebands and floor over the last records
    for periods in sorted({*[count for count in RECORDS if count <= most], most}):
        print(f"reading the last {periods} reference periods ...", flush=True)
        spur = measure.reference_spur(time_s, output, stop, periods, REFERENCE_HZ, DIVIDE)
        lines = measure.line_amplitudes(time_s, output, stop, periods, REFERENCE_HZ)
        print(f"periods {periods}: lower {spur.lower_dbc:.2f} dBc, upper {spur.upper_dbc:.2f} dBc, "
              f"floor {floor_dbc(lines, periods):.2f} dBc")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"spur_floor: {error}", file=sys.stderr)
        sys.exit(1)
