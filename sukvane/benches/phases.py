"""Phase spacing figures"""

from sukvane import phases
from sukvane.benches import post
from sukvane.measure import crossings

# Edges before this belong to the start-up
SETTLE = 5e-9

DECIMALS = {"frequency_mhz": 2}


def figures(data, vdd):
    """The bench's figures, in print order, from the deck's waveforms."""
    time = data["time"]
    level = vdd / 2

    # Edges of every phase after the start-up, with the cycles from a period later so that the
    # window of every phase in the first cycle lies after the start-up too
    rises, falls = [], []
    for phase in range(phases.PHASES):
        value = data[f"v(ph{phase})"]
        rise = crossings(time, value, level, "rise")
        fall = crossings(time, value, level, "fall")
        rises.append(rise[rise > SETTLE + (phases.TARGET_PERIOD if phase == 0 else 0)])
        falls.append(fall[fall > SETTLE])

    result = phases.phase_figures(rises, falls)
    print("spacings (ps): " + " ".join(f"{spacing:.2f}" for spacing in result.spacings_ps))
    return {
        "spacing_error_ps": result.spacing_error_ps,
        "duty_min_pct": result.duty_min_pct,
        "duty_max_pct": result.duty_max_pct,
        "frequency_mhz": result.frequency_hz / 1e6,
    }


def main():
    data, vdd = post.read_run("phases.txt", "reading the eight phases")
    post.print_figures(figures(data, vdd), DECIMALS)


if __name__ == "__main__":
    post.run(main, "phase figures")
