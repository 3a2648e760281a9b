"""Phase converter figures"""

from sukvane import phases
from sukvane.benches import post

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
    data, vdd = post.read_run("converter.txt", "reading the converter waveforms")
    post.print_figures(figures(data, vdd))


if __name__ == "__main__":
    post.run(main, "converter figures")
