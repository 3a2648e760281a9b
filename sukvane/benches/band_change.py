"""Band change bench"""

import re
import sys
from pathlib import Path

import numpy as np

from sukvane import measure, spice, vco_curve
from sukvane.benches.vco import corner_temp

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "pll_ctrl.sv"
REFERENCE_PERIOD = 10e-9
CHANGE_AT = 50e-9
SETTLED_AFTER = 500e-9
PERIODS = 64
STEP = 20e-12
RELTOL = 1e-4

# Band change of every plate, and no change
RUNS = {"change": (0, 15), "steady": (15, 15)}


def gap_cycles(path=RTL):
    """Cycles between a band change and the next count window, as the logic sets them."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"{path} is missing")
    found = re.findall(r"localparam\s+int\s+GAP_CYCLES\s*=\s*(\d+)\s*;", path.read_text())
    if len(found) != 1:
        raise spice.SpiceError(f"{path} does not set GAP_CYCLES exactly once")
    return int(found[0])


def window_frequency(edges, start, periods, last=False):
    """Frequency over periods rising-edge periods from the first edge at or after start, or the last ones."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("edge times must be finite and rising")
    chosen = edges[-(periods + 1):] if last else edges[edges >= start][:periods + 1]
    if chosen.size < periods + 1:
        raise measure.MeasureError(f"{chosen.size} edges for a window of {periods} periods")
    return periods / (chosen[-1] - chosen[0])


def deck(includes, vdd, name, bands, stop):
    """Oscillator at mid-rail whose band bits step from bands[0] to bands[1] at CHANGE_AT."""
    sources = []
    for bit in range(vco_curve.BAND_BITS):
        before, after = ((band >> bit) & 1 for band in bands)
        sources.append(f"pwl(0 {before * vdd:g} {CHANGE_AT:.4g} {before * vdd:g} "
                       f"{CHANGE_AT + 0.1e-9:.4g} {after * vdd:g})")
    lines = vco_curve.oscillator_lines(includes, vdd, f"Band change from {bands[0]} to {bands[1]}", None,
                                       f"{vdd / 2:g}", sources, vco_curve.SMALL_KICK)

    # Tighten the tolerance so that 64 periods read to a few ppm
    lines += [f".options reltol={RELTOL:g}",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:g} {stop:.4g} 0 {STEP:g}",
              f"wrdata {name}.txt v(ph0)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    vdd = spice.corner_vdd()
    temp = corner_temp()
    folder = spice.work_dir()
    includes = spice.signoff_includes()
    gap = gap_cycles() * REFERENCE_PERIOD
    after_gap = CHANGE_AT + gap
    stop = after_gap + SETTLED_AFTER
    print(f"band bits change at {CHANGE_AT * 1e9:.0f} ns, the count window opens {gap * 1e6:.2f} us later, "
          f"and the settled window ends at {stop * 1e6:.2f} us")

    # Run both decks side by side
    def one(name):
        log = spice.run(deck(includes, vdd, name, RUNS[name], stop), folder, name)
        vco_curve.check_temperature(log, temp, 1)
        data = spice.read_wrdata(folder / f"{name}.txt")
        edges = measure.crossings(data["time"], data["v(ph0)"], vdd / 2, "rise")
        return (window_frequency(edges, after_gap, PERIODS),
                window_frequency(edges, after_gap, PERIODS, last=True))

    results = dict(zip(RUNS, spice.run_all(one, list(RUNS), 2)))

    # Compare the count window's start with the settled ring
    for name, (opening, settled) in results.items():
        before, after = RUNS[name]
        print(f"{name}: band {before} to {after}, {opening / 1e6:.3f} MHz as the window opens, "
              f"{settled / 1e6:.3f} MHz {SETTLED_AFTER * 1e9:.0f} ns later")
        print(f"{name}_error_pct = {100 * (opening / settled - 1):.5f}")
    spice.print_processor_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"band change bench failed: {error}", file=sys.stderr)
        sys.exit(1)
