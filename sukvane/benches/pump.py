"""Charge pump bench"""

import os
import re
import sys
from pathlib import Path

from sukvane import pumpcalc, spice

LEVELS = (0.5, 0.9, 1.3)
MIDDLE = 0.9
CODES = (0, 1, 2, 3)
NOMINAL = 1
PERIOD = 10e-9
ON = 4e-9
CYCLES = 5
QUIET = 40e-9
START = 20e-9
EDGE = 100e-12
LOAD = 50e-12

# Static levels of the mode pins for each pump, on and off
MODE = {
    "fine": {"lc": "high", "lcb": "low", "en": "high"},
    "coarse": {"lcb": "high", "en": "high"},
}
OFF = {
    "fine": {"lc": "low", "lcb": "high", "en": "high"},
    "coarse": {"lcb": "low", "en": "high"},
}
OFF_CODE = 3


def expanded(path, depth=0):
    """Text of a netlist with its own .include files written out, so a subcircuit can be read."""
    path = Path(path)
    if depth > 4 or not path.is_file():
        raise spice.SpiceError(f"{path} can't be read")
    text = path.read_text()
    return re.sub(r'(?im)^\.include\s+"?([^"\s]+)"?\s*$',
                  lambda match: match[0] if "/libs." in match[1]
                  else expanded(path.parent / match[1], depth + 1), text)


def filter_resistor(netlist_text):
    """Model and length of R1 (instance xr1) in the loop_filter subcircuit."""
    match = re.search(r"(?ims)^\.subckt\s+loop_filter\b(.*?)^\.ends", netlist_text)
    if not match:
        raise spice.SpiceError("the netlist holds no loop_filter")
    line = re.search(r"(?im)^xr1\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__res_\w+)\s+l=([0-9.eE+-]+)", match[1])
    if not line:
        raise spice.SpiceError("loop_filter has no xr1 resistor line")
    return line[1], float(line[2])


def times():
    """Start and end of the quiet window, the up train and the down train."""
    up_start = START + QUIET
    dn_start = up_start + CYCLES * PERIOD
    return {"quiet": (START, up_start), "up": (up_start, dn_start),
            "dn": (dn_start, dn_start + CYCLES * PERIOD)}


def train(vdd, start, inverted=False):
    """PWL text of CYCLES pulses of width ON from start, idle before and after."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for cycle in range(CYCLES):
        rise = start + cycle * PERIOD
        points += [(rise, low), (rise + EDGE, high), (rise + ON, high), (rise + ON + EDGE, low)]
    return " ".join(f"{t:.4e} {v:g}" for t, v in points)


def copies():
    """(name, code, level) of every pump copy in a deck, the one held off last."""
    return ([(f"c{code}v{index}", code, level) for code in CODES for index, level in enumerate(LEVELS)]
            + [("off", OFF_CODE, MIDDLE)])


def deck(pump, vdd, resistor):
    """Return the deck of one pump at every code and level, with R1's own resistor.

    Each copy sits on its own capacitor, idles, then takes an up train and a down train."""
    model, length = resistor
    spans = times()
    lines = [f"* {pump} pump currents", spice.signoff_includes(), spice.kit_cells(),
             "", "* Supply and bias",
             f"vsupply vdd 0 {vdd}",
             "vpd pd_in 0 0",
             "xpd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2",
             "xbias vdd 0 pd nbias pbias ncp pcp bias_gen",
             # Start the reference near its point, since gmin stepping can settle it off
             f".nodeset v(pcp)={vdd - 1.15:.3f} v(ncp)=0.65 v(nbias)=0.78",
             "", "* Static levels through buffers",
             f"vhigh high_in 0 {vdd}", "vlow low_in 0 0",
             "xhigh high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2",
             "xlow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2",
             "", "* Pulse trains through buffers"]
    for direction in ("up", "dn"):
        start = spans[direction][0]
        lines += [f"v{direction}_in {direction}_in 0 pwl({train(vdd, start)})",
                  f"v{direction}b_in {direction}b_in 0 pwl({train(vdd, start, True)})",
                  f"x{direction} {direction}_in 0 0 vdd vdd {direction} sky130_fd_sc_hd__buf_8",
                  f"x{direction}b {direction}b_in 0 0 vdd vdd {direction}b sky130_fd_sc_hd__buf_8"]

    lines += ["", "* Pump copies on large capacitors"]
    for name, code, level in copies():
        mode = OFF[pump] if name == "off" else MODE[pump]
        code0 = "high" if code & 1 else "low"
        code1 = "high" if code & 2 else "low"
        if pump == "fine":
            pins = f"{code0} {code1} up upb dn dnb {mode['lc']} {mode['lcb']} {mode['en']}"
        else:
            pins = f"{code0} {code1} up dn {mode['lcb']} {mode['en']}"
        lines += [f"x{name} vdd 0 ncp pcp {pins} v_{name} cp_{pump}",
                  f"cload_{name} v_{name} 0 {LOAD}",
                  f".ic v(v_{name})={level}"]

    stop = spans["dn"][1]
    lines += ["", "* R1 at this corner", "vr1 r1_top 0 1", f"xr1 r1_top 0 0 {model} l={length}",
              "", "* Run and measure", ".options method=trap itl1=400",
              f".tran 0.1n {stop + 5e-9:.4e}",
              ".save i(vr1) " + " ".join(f"v(v_{name})" for name, *_ in copies()),
              ".meas tran r1_current find i(vr1) at=1n"]
    for name, *_ in copies():
        for label, at in (("quiet", spans["quiet"][0]), ("up", spans["up"][0]),
                          ("dn", spans["dn"][0]), ("end", spans["dn"][1])):
            lines.append(f".meas tran {name}_{label} find v(v_{name}) at={at - 2e-9:.4e}")
    lines += [".end", ""]
    return "\n".join(lines)


def idle_current(log, name):
    """Current into a copy's capacitor while its pump idles, in A."""
    start, stop = times()["quiet"]
    rise = spice.measured(log, f"{name}_up") - spice.measured(log, f"{name}_quiet")
    return LOAD * rise / (stop - start)


def currents(log):
    """{(direction, code, level): current in A} from a run's log, idle drift removed."""
    spans = times()
    result = {}
    for name, code, level in copies()[:-1]:
        quiet, up, dn, end = (spice.measured(log, f"{name}_{label}") for label in ("quiet", "up", "dn", "end"))
        rate = (up - quiet) / (spans["quiet"][1] - spans["quiet"][0])
        drift = rate * CYCLES * PERIOD
        result["up", code, level] = pumpcalc.average_current(LOAD, up, dn, 0.0, drift, CYCLES * ON)
        result["dn", code, level] = -pumpcalc.average_current(LOAD, dn, end, 0.0, drift, CYCLES * ON)
    return result


def main():
    vdd = spice.corner_vdd()
    folder = spice.work_dir()
    resistor = filter_resistor(expanded(os.environ["SIGNOFF_NETLIST"]))

    measured = {}
    r1 = None
    for pump in ("fine", "coarse"):
        print(f"running {pump} pump ...", flush=True)
        log = spice.run(deck(pump, vdd, resistor), folder, f"pump_{pump}")
        measured[pump] = currents(log)
        if pump == "fine":
            bleed = -idle_current(log, f"c{NOMINAL}v{LEVELS.index(MIDDLE)}")
        # The pump held off must leave vctrl alone through both trains
        marks = [spice.measured(log, f"off_{label}") for label in ("up", "dn", "end")]
        off_step = max(abs(marks[1] - marks[0]), abs(marks[2] - marks[1]))
        print(f"{pump}_off_ua = {LOAD * off_step / (CYCLES * ON) * 1e6:.3f}")
        r1 = 1 / abs(spice.measured(log, "r1_current"))

    # Print every code and level
    for pump in ("fine", "coarse"):
        for (direction, code, level), value in sorted(measured[pump].items()):
            print(f"{pump} {direction} code {code} at {level} V: {value * 1e6:.2f} uA")

    fine, coarse = measured["fine"], measured["coarse"]
    print(f"fine_up_ua = {fine['up', NOMINAL, MIDDLE] * 1e6:.3f}")
    print(f"fine_dn_ua = {fine['dn', NOMINAL, MIDDLE] * 1e6:.3f}")
    print(f"coarse_up_ua = {coarse['up', NOMINAL, MIDDLE] * 1e6:.3f}")
    print(f"coarse_dn_ua = {coarse['dn', NOMINAL, MIDDLE] * 1e6:.3f}")

    # Coarse over fine, up and down, at mid-rail
    ratios = []
    for direction in ("up", "dn"):
        ratios += pumpcalc.ratio_range({code: coarse[direction, code, MIDDLE] for code in CODES},
                                       {code: fine[direction, code, MIDDLE] for code in CODES})
    print(f"ratio_min = {min(ratios):.4f}")
    print(f"ratio_max = {max(ratios):.4f}")

    # Worst deviation over the window from mid-rail
    worst = 0.0
    for table in (fine, coarse):
        for direction in ("up", "dn"):
            for code in CODES:
                worst = max(worst, pumpcalc.window_deviation_pct(
                    {level: table[direction, code, level] for level in LEVELS}, MIDDLE))
    print(f"window_dev_pct = {worst:.2f}")

    # Up against down at mid-rail
    mismatch = max(abs(table["up", code, MIDDLE] / table["dn", code, MIDDLE] - 1) * 100
                   for table in (fine, coarse) for code in CODES)
    print(f"up_dn_mismatch_pct = {mismatch:.2f}")

    nominal = (fine["up", NOMINAL, MIDDLE] + fine["dn", NOMINAL, MIDDLE]) / 2
    print(f"fine_bleed_ua = {bleed * 1e6:.3f}")
    print(f"r1_kohm = {r1 / 1e3:.3f}")
    print(f"icp_r1_v = {nominal * r1:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, pumpcalc.PumpCalcError, KeyError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
