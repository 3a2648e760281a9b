"""Range detector bench"""

import sys

from sukvane import pumpcalc, spice

PERIOD = 10e-9
EDGE = 100e-12
HOLD_CYCLES = 20
PRESET_CYCLES = 100
PRESET_DUTY = 5
DOWN = list(range(35, 4, -1))
UP = list(range(10, 51))


def pulses(duties, vdd, start):
    """PWL points of a pulse train holding each duty (percent) for HOLD_CYCLES, from start."""
    points = []
    time = start
    for duty in duties:
        for _ in range(HOLD_CYCLES):
            high = duty / 100 * PERIOD
            points += [(time, 0.0), (time + EDGE, vdd), (time + high, vdd), (time + high + EDGE, 0.0)]
            time += PERIOD
    return points, time


def pwl(points):
    return " ".join(f"{t:.5e} {v:g}" for t, v in points)


def schedule(vdd):
    """PWL texts for upc, dnc and preset, the end time of every step and the stop time.

    Preset holds for PRESET_CYCLES at a low duty on upc. Then upc sweeps down
    through DOWN with dnc low, and dnc sweeps up through UP with upc low."""
    preset_points, preset_end = pulses([PRESET_DUTY] * (PRESET_CYCLES // HOLD_CYCLES), vdd, 0.0)
    down_points, down_end = pulses(DOWN, vdd, preset_end)
    up_points, stop = pulses(UP, vdd, down_end)
    step = HOLD_CYCLES * PERIOD
    down_times = [preset_end + (index + 1) * step - EDGE for index in range(len(DOWN))]
    up_times = [down_end + (index + 1) * step - EDGE for index in range(len(UP))]
    upc = preset_points + down_points + [(down_end, 0.0)]
    dnc = [(0.0, 0.0), (down_end, 0.0)] + up_points[1:]
    preset = [(0.0, vdd), (preset_end - 2 * EDGE, vdd), (preset_end - EDGE, 0.0)]
    return pwl(upc), pwl(dnc), pwl(preset), preset_end, down_times, up_times, stop


def deck(vdd):
    upc, dnc, preset, preset_end, down_times, up_times, stop = schedule(vdd)
    lines = ["* Range detector thresholds", spice.signoff_includes(), spice.kit_cells(),
             "", "* Supply and bias",
             f"vsupply vdd 0 {vdd}",
             "vpd pd_in 0 0",
             "xpd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2",
             "xbias vdd 0 pd nbias pbias ncp pcp bias_gen",
             # Start the reference near its point, since gmin stepping can settle it off
             f".nodeset v(pcp)={vdd - 1.15:.3f} v(ncp)=0.65 v(nbias)=0.78",
             "", "* Inputs through buffers",
             f"vupc upc_in 0 pwl({upc})",
             f"vdnc dnc_in 0 pwl({dnc})",
             f"vpreset preset_in 0 pwl({preset})",
             "xupc upc_in 0 0 vdd vdd upc sky130_fd_sc_hd__buf_2",
             "xdnc dnc_in 0 0 vdd vdd dnc sky130_fd_sc_hd__buf_2",
             "xpreset preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2",
             "", "* Detector with pump and logic inputs as load",
             "xrange vdd 0 nbias preset upc dnc lc lcb range_det",
             "xload_lc1 lc 0 0 vdd vdd lc_load1 sky130_fd_sc_hd__inv_1",
             "xload_lc2 lc 0 0 vdd vdd lc_load2 sky130_fd_sc_hd__inv_1",
             "xload_lcb1 lcb 0 0 vdd vdd lcb_load1 sky130_fd_sc_hd__inv_1",
             "xload_lcb2 lcb 0 0 vdd vdd lcb_load2 sky130_fd_sc_hd__inv_1",
             "", "* Run and measure", ".options method=trap itl1=400",
             f".tran 1n {stop:.5e}",
             ".save v(lc) v(xrange.filtered)",
             f".meas tran preset_lc_max max v(lc) from=0.2u to={preset_end - 2 * EDGE:.5e}",
             # Take the ripple at the last step, 50% duty, where it is largest
             f".meas tran ripple_high max v(xrange.filtered) from={up_times[-1] - 100e-9:.5e} to={up_times[-1]:.5e}",
             f".meas tran ripple_low min v(xrange.filtered) from={up_times[-1] - 100e-9:.5e} to={up_times[-1]:.5e}"]
    for index, time in enumerate(down_times):
        lines.append(f".meas tran lc_down{index} find v(lc) at={time:.5e}")
    for index, time in enumerate(up_times):
        lines.append(f".meas tran lc_up{index} find v(lc) at={time:.5e}")
    lines += [".end", ""]
    return "\n".join(lines)


def main():
    vdd = spice.corner_vdd()
    folder = spice.work_dir()
    print("running range detector sweep ...", flush=True)
    log = spice.run(deck(vdd), folder, "range_sweep")

    down = [pumpcalc.logic_state(spice.measured(log, f"lc_down{index}"), vdd) for index in range(len(DOWN))]
    up = [pumpcalc.logic_state(spice.measured(log, f"lc_up{index}"), vdd) for index in range(len(UP))]
    print("lc down the sweep: " + " ".join(f"{duty}:{state}" for duty, state in zip(DOWN, down)))
    print("lc up the sweep: " + " ".join(f"{duty}:{state}" for duty, state in zip(UP, up)))

    print(f"enter_fine_pct = {pumpcalc.switching_duty(DOWN, down, 1):.1f}")
    print(f"leave_fine_pct = {pumpcalc.switching_duty(UP, up, 0):.1f}")
    ripple = spice.measured(log, "ripple_high") - spice.measured(log, "ripple_low")
    print(f"ripple_mv = {ripple * 1e3:.1f}")
    preset_ok = spice.measured(log, "preset_lc_max") < 0.2 * vdd
    print(f"preset_ok = {int(preset_ok)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, pumpcalc.PumpCalcError) as error:
        print(f"range bench failed: {error}", file=sys.stderr)
        sys.exit(1)
