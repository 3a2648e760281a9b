"""Phase spacing figures"""

from sukvane import phases
from sukvane.benches import post
from sukvane.measure import crossings

# Edges before this belong to the start-up
SETTLE = 5e-9

DECIMALS = {"frequency_mhz": 2}

# Ring nodes behind each phase, as the converters take them
RING_INPUTS = [("p1", "n1"), ("p2", "n2"), ("p3", "n3"), ("p4", "n4"),
               ("n1", "p1"), ("n2", "p2"), ("n3", "p3"), ("n4", "p4")]


def ring_figures(data):
    """Spacing of the ring's own differential crossings, before the converters."""
    time = data["time"]
    rises, falls = [], []
    for phase, (positive, negative) in enumerate(RING_INPUTS):
        difference = data[f"v({positive})"] - data[f"v({negative})"]
        rise = crossings(time, difference, 0.0, "rise")
        fall = crossings(time, difference, 0.0, "fall")
        rises.append(rise[rise > SETTLE + (phases.TARGET_PERIOD if phase == 0 else 0)])
        falls.append(fall[fall > SETTLE])
    return phases.phase_figures(rises, falls)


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

    # Ring's own share, the rms of its eight spacing errors in this sample
    ring = ring_figures(data)
    print("ring spacings (ps): " + " ".join(f"{spacing:.2f}" for spacing in ring.spacings_ps))
    return {
        "spacing_error_ps": result.spacing_error_ps,
        "ring_spacing_sigma_ps": ring.spacing_rms_ps,
        "duty_min_pct": result.duty_min_pct,
        "duty_max_pct": result.duty_max_pct,
        "frequency_mhz": result.frequency_hz / 1e6,
    }


def main():
    data, vdd = post.read_run("phases.txt", "reading the eight phases")
    post.print_figures(figures(data, vdd), DECIMALS)


if __name__ == "__main__":
    post.run(main, "phase figures")
