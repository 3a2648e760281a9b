"""Phase detector bench"""

import sys

import numpy as np

from sukvane import deadzone, spice
from sukvane.measure import MeasureError

PERIOD = 10e-9
EDGE = 100e-12
LEAD_CYCLES = 6
REPEAT = 2
OFFSETS_PS = (-200, -160, -120, -100, -80, -60, -40, -30, -20, -15, -10, -5, 0,
              5, 10, 15, 20, 30, 40, 60, 80, 100, 120, 160, 200)
FILTER_CAP = 25e-12
MAX_STEP = 10e-12


def schedule():
    """Return the (rise time, offset in ps) of every reference edge, lead-in cycles first."""
    offsets = [0] * LEAD_CYCLES + [offset for offset in OFFSETS_PS for _ in range(REPEAT)]
    return [((index + 1) * PERIOD, offset) for index, offset in enumerate(offsets)]


def clock_pwl(vdd, delays_ps):
    """PWL text of a 50% clock whose k-th rise comes delays_ps[k] after the k-th reference rise."""
    points = [(0.0, 0.0)]
    for (rise, _), delay in zip(schedule(), delays_ps):
        start = rise + delay * 1e-12 - EDGE / 2
        points += [(start, 0.0), (start + EDGE, vdd),
                   (start + PERIOD / 2, vdd), (start + PERIOD / 2 + EDGE, 0.0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def deck(vdd):
    edges = schedule()
    stop = edges[-1][0] + PERIOD / 2 + 1e-9
    return "\n".join([
        "* Phase detector dead zone and reset pulse",
        spice.signoff_includes(),
        spice.kit_cells(),
        "",
        "* Supply, bias and static pins",
        f"vsupply vdd 0 {vdd}",
        "vlow low_in 0 0",
        f"vhigh high_in 0 {vdd}",
        "xlow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2",
        "xhigh high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2",
        "xbias vdd 0 low nbias pbias ncp pcp bias_gen",
        # Start the pump reference near its point, since gmin stepping can settle
        # its xhigh_po chain at tens of volts, where the kit model turns negative
        f".nodeset v(pcp)={vdd - 1.15:.3f} v(ncp)=0.65 v(nbias)=0.78 v(xbias.xref)={vdd / 2:.3f} "
        + " ".join(f"v(xbias.rref{k})={vdd / 2 * (6 - k) / 6:.3f}" for k in range(1, 6)),
        "",
        "* Reference and feedback through kit buffers",
        f"vref ref_in 0 pwl({clock_pwl(vdd, [0] * len(edges))})",
        f"vfb fb_in 0 pwl({clock_pwl(vdd, [offset for _, offset in edges])})",
        "xref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "xfb fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2",
        "",
        "* Fine path into a filter-sized capacitor",
        "xpre vdd 0 ref fb upf upfb dnf dnfb pfd_pre",
        "xpump vdd 0 ncp pcp high low upf upfb dnf dnfb high low high vctrl cp_fine",
        "vsense vctrl filter 0",
        f"xfilter filter 0 sky130_fd_pr__cap_mim_m3_1 w={np.sqrt(FILTER_CAP / 2e-15):.1f} "
        f"l={np.sqrt(FILTER_CAP / 2e-15):.1f}",
        f".ic v(filter)={vdd / 2:g}",
        "",
        "* Sequential detector on the inputs of the coarse pump and range detector",
        "xseq vdd 0 ref fb upc dnc pfd_seq",
        "xcoarse_up upc high high 0 0 vdd vdd coarse_upb sky130_fd_sc_hd__nand3_1",
        "xcoarse_dn dnc high high 0 0 vdd vdd coarse_dnb sky130_fd_sc_hd__nand3_1",
        "xrange upc dnc 0 0 vdd vdd pulses sky130_fd_sc_hd__or2_1",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 5p {stop:.6e} 0 {MAX_STEP:g}",
        "wrdata pfd.txt i(vsense) v(upf) v(upfb) v(dnf) v(dnfb) v(upc) v(dnc) v(filter)",
        ".endc",
        ".end",
        "",
    ])


def main():
    vdd = spice.corner_vdd()
    folder = spice.work_dir()

    print("running phase sweep ...", flush=True)
    spice.run(deck(vdd), folder, "pfd")
    data = spice.read_wrdata(folder / "pfd.txt")
    time = data["time"]

    # Take the last cycle of each offset
    centres = np.array([rise for rise, _ in schedule()])
    charges = deadzone.cycle_charges(time, data["i(vsense)"], centres, PERIOD)
    measured = np.arange(LEAD_CYCLES + REPEAT - 1, len(schedule()), REPEAT)
    offsets = np.array(OFFSETS_PS, dtype=float)
    charge = charges[measured]
    for offset, value in zip(offsets, charge):
        print(f"offset {offset:+5.0f} ps: {value * 1e15:+8.3f} fC")

    # Sequential reset pulse at zero offset
    zero = measured[OFFSETS_PS.index(0)]
    up = deadzone.pulse_widths(time, data["v(upc)"], vdd / 2, centres, PERIOD)[zero]
    down = deadzone.pulse_widths(time, data["v(dnc)"], vdd / 2, centres, PERIOD)[zero]
    print(f"reset_delay_ps = {min(up, down) * 1e12:.2f}")

    # Fine outputs at zero offset
    up = deadzone.pulse_widths(time, data["v(upf)"], vdd / 2, centres, PERIOD)[zero]
    down = deadzone.pulse_widths(time, data["v(dnf)"], vdd / 2, centres, PERIOD)[zero]
    print(f"fine_pulse_ps = {min(up, down) * 1e12:.2f}")
    worst = max(deadzone.complement_skew(time, data["v(upf)"], data["v(upfb)"], vdd / 2),
                deadzone.complement_skew(time, data["v(dnf)"], data["v(dnfb)"], vdd / 2))
    print(f"fine_skew_ps = {worst * 1e12:.2f}")

    result = deadzone.dead_zone(offsets, charge)
    print(f"dead_zone_ps = {result.width_ps:.2f}")
    print(f"dead_zone_centre_ps = {result.centre_ps:.2f}")
    print(f"pfd_gain_ua = {result.slope * 1e12 * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MeasureError, KeyError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
