"""Phase detector figures"""

import numpy as np

from sukvane import deadzone
from sukvane.benches import post
from sukvane.measure import MeasureError, crossings

# Schedule of benches/pfd.sp
PERIOD = 10e-9
LEAD_CYCLES = 2
REPEAT = 1
OFFSETS_PS = (-200, -160, -120, -100, 0, 100, 120, 160, 200)

# Largest gap between the applied offsets and those at the detector inputs
SKEW_PS = 5.0


def schedule():
    """(rise time, offset in ps) of every reference edge, lead-in cycles first."""
    offsets = [0] * LEAD_CYCLES + [offset for offset in OFFSETS_PS for _ in range(REPEAT)]
    return [((index + 1) * PERIOD, offset) for index, offset in enumerate(offsets)]


def input_offsets_ps(time, ref, fb, level):
    """Feedback minus reference rise at the detector inputs, one for each reference rise."""
    ref_rises = crossings(time, ref, level, "rise")
    fb_rises = crossings(time, fb, level, "rise")
    if ref_rises.size != fb_rises.size or ref_rises.size == 0:
        raise MeasureError(f"{ref_rises.size} reference and {fb_rises.size} feedback rises")
    return (fb_rises - ref_rises) * 1e12


def figures(data, vdd):
    """The bench's figures, in print order, from the deck's waveforms."""
    time = data["time"]
    edges = schedule()
    centres = np.array([rise for rise, _ in edges])
    level = vdd / 2

    # Check the deck applied this schedule
    applied = np.array([offset for _, offset in edges], dtype=float)
    seen = input_offsets_ps(time, data["v(ref)"], data["v(fb)"], level)
    if seen.size != applied.size:
        raise MeasureError(f"the deck gives {seen.size} reference edges, the schedule {applied.size}")
    if np.max(np.abs(seen - applied)) > SKEW_PS:
        raise MeasureError("the offsets at the detector inputs are not the schedule's")

    # Take the last cycle of each offset
    charges = deadzone.cycle_charges(time, data["i(vsense)"], centres, PERIOD)
    measured = np.arange(LEAD_CYCLES + REPEAT - 1, len(edges), REPEAT)
    charge = charges[measured]
    for offset, value in zip(OFFSETS_PS, charge):
        print(f"offset {offset:+5d} ps: {value * 1e15:+8.3f} fC")
    zero = measured[OFFSETS_PS.index(0)]

    # Sequential outputs at zero offset, from both set to the reset's release
    up = deadzone.pulse_widths(time, data["v(upc)"], level, centres, PERIOD)[zero]
    down = deadzone.pulse_widths(time, data["v(dnc)"], level, centres, PERIOD)[zero]
    result = {"reset_gate_to_release_ps": min(up, down) * 1e12}

    # Fine outputs at zero offset
    up = deadzone.pulse_widths(time, data["v(upf)"], level, centres, PERIOD)[zero]
    down = deadzone.pulse_widths(time, data["v(dnf)"], level, centres, PERIOD)[zero]
    result["fine_pulse_ps"] = min(up, down) * 1e12
    result["fine_skew_ps"] = 1e12 * max(
        deadzone.complement_skew(time, data["v(upf)"], data["v(upfb)"], level),
        deadzone.complement_skew(time, data["v(dnf)"], data["v(dnfb)"], level))

    # Dead zone and gain from the charge curve
    zone = deadzone.dead_zone(np.array(OFFSETS_PS, dtype=float), charge)
    result["dead_zone_ps"] = zone.width_ps
    result["dead_zone_centre_ps"] = zone.centre_ps
    result["pfd_gain_ua"] = zone.slope * 1e12 * 1e6
    return result


def main():
    data, vdd = post.read_run("pfd.txt", "reading the phase sweep")
    post.print_figures(figures(data, vdd))


if __name__ == "__main__":
    post.run(main, "pfd figures")
