"""Phase converter figures"""

import os
import sys
from pathlib import Path

from sukvane import phases, spice
from sukvane.measure import MeasureError

# Edges before this belong to the start-up
START = 4e-9


def figures(data, vdd):
    """The bench's figures, in print order, from the deck's waveforms."""
    result = phases.converter_figures(data["time"], data["v(inp)"], data["v(inn)"], data["v(out)"],
                                      vdd, START)
    return {
        "edge_rise_ps": result.edge_rise_ps,
        "edge_fall_ps": result.edge_fall_ps,
        "duty_error_pct": result.duty_error_pct,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise spice.SpiceError("SIGNOFF_DIR and SIGNOFF_VDD must be set")

    print("reading the converter waveforms", flush=True)
    data = spice.read_wrdata(Path(folder) / "converter.txt")
    for name, value in figures(data, float(vdd)).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MeasureError, KeyError, ValueError) as error:
        print(f"converter figures failed: {error}", file=sys.stderr)
        sys.exit(1)
