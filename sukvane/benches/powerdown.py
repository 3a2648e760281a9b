"""Power-down current figure"""

import numpy as np

from sukvane.benches import post
from sukvane.measure import MeasureError

PHASES = [f"v(ph{index})" for index in range(8)] + ["v(xpll.clk)"]

# Share of the supply within which a held output counts as at its rail
RAIL_SHARE = 0.1

# Share of the run over which the current is averaged, at its end
TAIL_SHARE = 0.5


def figures(data, vdd):
    """Core supply current in uA, after checking that every phase and the divider clock sit at a rail."""
    for name in ["time", "i(vcore)", *PHASES]:
        if name not in data:
            raise MeasureError(f"{name} was not written")
    time = np.asarray(data["time"], dtype=float)
    if time.size < 2 or not np.all(np.isfinite(time)):
        raise MeasureError("the run wrote fewer than two finite time points")
    tail = time >= time[0] + (1 - TAIL_SHARE) * (time[-1] - time[0])

    # Check held outputs
    for name in PHASES:
        value = np.asarray(data[name], dtype=float)[tail]
        if not np.all(np.isfinite(value)):
            raise MeasureError(f"{name} is not finite")
        low = np.all(value < RAIL_SHARE * vdd)
        high = np.all(value > (1 - RAIL_SHARE) * vdd)
        if not (low or high):
            raise MeasureError(f"{name} is not held at a rail in power-down ({value.min():.3f} to {value.max():.3f} V)")

    # Average the core's current; the source's current flows into its positive node
    current = -np.asarray(data["i(vcore)"], dtype=float)[tail]
    if not np.all(np.isfinite(current)):
        raise MeasureError("i(vcore) is not finite")
    mean = float(np.mean(current))
    if mean < 0:
        raise MeasureError(f"the core returns {-mean * 1e6:.3f} uA into its supply")
    return {"pd_current_ua": mean * 1e6}


def main():
    data, vdd = post.read_run("powerdown.txt", "reading the core's power-down current")
    post.print_figures(figures(data, vdd))


if __name__ == "__main__":
    post.run(main, "power-down figures")
