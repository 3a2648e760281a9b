#!/usr/bin/env python3
"""Oscillator control current in power-down"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from vco_drift import CORNERS, ROOT, model_lines
from sukvane import measure, spice

VCTRLS = np.round(np.arange(0.5, 1.3001, 0.1), 2)
LINE = re.compile(r"^point\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def deck(process, res, cap, vdd, temp, vctrls, pd_level, ctrl, bias):
    """DC deck of vco_ctrl on a supply of its own, with bias_gen, pd driven through a kit buffer."""
    lines = ["* Oscillator control current"] + model_lines(process, res, cap)
    lines += [f".temp {temp:g}", spice.kit_cells(), f".include {Path(bias).resolve()}",
              f".include {Path(ctrl).resolve()}", ""]

    # Supplies, pd and vctrl
    lines += [f"vsupply vdd 0 {vdd}", f"vctrlsupply vddctrl 0 {vdd}", f"vpdsrc pdsrc 0 {pd_level * vdd}",
              "xpdbuf pdsrc 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2", f"vtune vctrl 0 {vctrls[0]}",
              "xbias vdd 0 pd nbias pbias ncp pcp bias_gen",
              "xctrl vddctrl 0 pd nbias vctrl vbf vbn vbp vco_ctrl",
              ".options rshunt=1e12", f".nodeset v(pcp)={vdd * 0.36:.3f} v(ncp)={vdd * 0.36:.3f}", ""]

    # One operating point a vctrl
    lines += [".control"]
    for vctrl in vctrls:
        lines += [f"alter vtune dc = {vctrl:g}", "op", f"echo point {vctrl:g} $&i(vctrlsupply)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def supply_currents(log, vctrls):
    """Current drawn from vco_ctrl's supply at each vctrl, in amperes, from the deck's echo lines."""
    found = {}
    for point, value in LINE.findall(log):
        try:
            found[round(float(point), 3)] = -float(value)
        except ValueError as error:
            raise measure.MeasureError(f"unreadable point line '{point} {value}'") from error
    currents = []
    for vctrl in vctrls:
        key = round(float(vctrl), 3)
        if key not in found:
            raise measure.MeasureError(f"no supply current at vctrl {vctrl:g} V")
        if not np.isfinite(found[key]):
            raise measure.MeasureError(f"supply current at vctrl {vctrl:g} V is not finite")
        currents.append(found[key])
    return np.array(currents)


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply current of vco_ctrl over the tuning window")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--pd", type=int, choices=(0, 1), default=1, help="level of pd")
    parser.add_argument("--ctrl", default=str(ROOT / "circuits" / "vco_ctrl.spice"))
    parser.add_argument("--out", required=True, help="run folder")
    arguments = parser.parse_args(argv)

    process, vdd, res, cap = CORNERS[arguments.corner]
    text = deck(process, res, cap, vdd, arguments.temp, VCTRLS, arguments.pd, arguments.ctrl,
                ROOT / "circuits" / "bias_gen.spice")
    print(f"supply current of vco_ctrl at {arguments.corner}, {arguments.temp:g} C, pd {arguments.pd}", flush=True)
    log = spice.run(text, arguments.out, "vco_ctrl_current")

    # Report every point and the largest
    currents = supply_currents(log, VCTRLS)
    for vctrl, current in zip(VCTRLS, currents):
        print(f"vctrl {vctrl:.1f} V: {current * 1e6:.4f} uA")
    print(f"vco_ctrl_current_ua = {np.max(currents) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
