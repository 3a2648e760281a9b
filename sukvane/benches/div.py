"""Divider highest working clock"""

import os
import re
import sys
from pathlib import Path

from sukvane import divcount, spice
from sukvane.measure import MeasureError

RATIOS = (6, 7, 8)
RUN = re.compile(r"div_n(\d+)_(\d+)\.txt")

# The sweep must reach past the fastest band, and may stop without a miss only near its top
LEAST_TOP_MHZ = 1600.0
SWEEP_TOP_MHZ = 3000.0

# Largest step from the highest working clock to the first miss
FINE_STEP = 1.06


def sweep_results(folder, vdd):
    """{ratio: {clock MHz: counted right}} from every run file that the deck wrote."""
    results = {ratio: {} for ratio in RATIOS}
    for path in sorted(Path(folder).glob("div_n*.txt")):
        match = RUN.fullmatch(path.name)
        if not match or int(match[1]) not in results:
            raise MeasureError(f"{path.name} is no run of the sweep")
        ratio = int(match[1])
        data = spice.read_wrdata(path)
        frequency = divcount.clock_mhz(data["time"], data["v(clk_in)"], vdd)
        right = divcount.counts_right(data["time"], data["v(clk)"], data["v(fb)"], data["v(fb4)"], ratio, vdd)
        results[ratio][frequency] = right
        print(f"ratio {ratio} at {frequency:7.1f} MHz: {'counts right' if right else 'miscounts'}")
    return results


def figures(results):
    """Highest working clock of each ratio and the least of them, in print order."""
    found = {}
    for ratio in RATIOS:
        runs = results.get(ratio)
        if not runs:
            raise MeasureError(f"no runs at ratio {ratio}")
        if max(runs) < LEAST_TOP_MHZ:
            raise MeasureError(f"the sweep at ratio {ratio} stops at {max(runs):.0f} MHz")
        best = divcount.highest_working(runs)
        misses = [frequency for frequency, right in runs.items() if not right and frequency > best]
        if misses and min(misses) > best * FINE_STEP:
            raise MeasureError(f"at ratio {ratio} the first miss, {min(misses):.0f} MHz, is over 5% above "
                               f"the highest working clock, {best:.0f} MHz")
        if not misses and best < SWEEP_TOP_MHZ:
            raise MeasureError(f"the sweep at ratio {ratio} stopped at {best:.0f} MHz with no miss")
        found[f"max_clock_n{ratio}_mhz"] = best
    return {"max_clock_mhz": min(found.values()), **found}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise spice.SpiceError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    print(f"reading the divider sweep from {folder}", flush=True)
    for name, value in figures(sweep_results(folder, float(vdd))).items():
        print(f"{name} = {value:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MeasureError, KeyError, ValueError) as error:
        print(f"div figures failed: {error}", file=sys.stderr)
        sys.exit(1)
