"""Lane figures"""

import os
from pathlib import Path

from sukvane import lane, spice
from sukvane.benches import post
from sukvane.benches.phases import RING_INPUTS
from sukvane.measure import MeasureError

DECIMALS = {"frequency_mhz": 2, "cpu_min": 2}

# Edges before this belong to the buffers' settling
SETTLE = 9e-9


def figures(data, vdd):
    """The bench's figures, in print order, from the deck's waveforms."""
    pins = [data[f"v(pin{phase})"] for phase in range(len(RING_INPUTS))]
    rings = [data[f"v({positive})"] - data[f"v({negative})"] for positive, negative in RING_INPUTS]

    # The source's current flows into its positive node
    result = lane.lane_figures(data["time"], pins, rings, -data["i(vbufsupply)"], vdd, SETTLE)

    # Every phase, then the worst
    print("rise times (ps): " + " ".join(f"{value:.2f}" for value in result.rise_ps))
    print("fall times (ps): " + " ".join(f"{value:.2f}" for value in result.fall_ps))
    print("rising delays from the ring (ps): " + " ".join(f"{value:.2f}" for value in result.delay_rise_ps))
    print("falling delays from the ring (ps): " + " ".join(f"{value:.2f}" for value in result.delay_fall_ps))
    if result.supply_current_a <= 0:
        raise MeasureError(f"the buffers return {-result.supply_current_a * 1e3:.3f} mA into their supply")
    return {
        "rise_max_ps": result.rise_max_ps,
        "fall_max_ps": result.fall_max_ps,
        "duty_min_pct": result.duty_min_pct,
        "duty_max_pct": result.duty_max_pct,
        "delay_spread_rise_ps": result.delay_spread_rise_ps,
        "delay_spread_fall_ps": result.delay_spread_fall_ps,
        "spacing_error_ps": result.spacing_error_ps,
        "frequency_mhz": result.frequency_hz / 1e6,
        "buffer_current_ma": result.supply_current_a * 1e3,
        "buffer_power_mw": result.supply_current_a * vdd * 1e3,
    }


def processor_minutes():
    """The deck's analysis time from its log, in processor-minutes."""
    path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    return lane.analysis_seconds(path.read_text(errors="replace")) / 60


def main():
    data, vdd = post.read_run("lane.txt", "reading the eight lanes at the sampler pins")
    values = figures(data, vdd)

    # ngspice's analysis time leaves out the few seconds in which it reads the kit's models
    values["cpu_min"] = processor_minutes()
    post.print_figures(values, DECIMALS)


if __name__ == "__main__":
    post.run(main, "lane figures")
