"""Range detector thresholds"""

import os
import re
import sys
from pathlib import Path

from sukvane import pumpcalc
from sukvane.decks import parse_figures
from sukvane.spice import SpiceError

STATE = re.compile(r"lc_(down|up)_(\d+)")

# Divided mode steps, named by duty in hundredths of a percent
STATE_ACQ4 = re.compile(r"lc_acq4_(down|up)_(\d+)")


def sweeps(figures, vdd, pattern=STATE, scale=1):
    """{"down": (duties, states), "up": (duties, states)} in sweep order, from lc at the end of each step.

    pattern picks the steps of one mode, and each duty is the number in its name over scale.
    """
    found = {"down": {}, "up": {}}
    for name, values in figures.items():
        match = pattern.fullmatch(name)
        if not match:
            continue
        if len(values) != 1:
            raise pumpcalc.PumpCalcError(f"{name} is printed {len(values)} times")
        found[match[1]][int(match[2]) / scale] = pumpcalc.logic_state(values[0], vdd)
    result = {}
    for direction, states in found.items():
        if len(states) < 2:
            raise pumpcalc.PumpCalcError(f"the {direction} sweep has {len(states)} steps")
        duties = sorted(states, reverse=direction == "down")
        result[direction] = (duties, [states[duty] for duty in duties])
    return result


def thresholds(figures, vdd):
    """Entry and exit duty of fine mode in both modes, and whether preset held coarse mode, in print order."""
    steps = sweeps(figures, vdd)
    divided = sweeps(figures, vdd, STATE_ACQ4, 100)
    preset = figures.get("preset_lc_max")
    if not preset or len(preset) != 1:
        raise pumpcalc.PumpCalcError("preset_lc_max is missing")
    return {"enter_fine_pct": pumpcalc.switching_duty(*steps["down"], 1),
            "leave_fine_pct": pumpcalc.switching_duty(*steps["up"], 0),
            "enter_fine_acq4_pct": pumpcalc.switching_duty(*divided["down"], 1),
            "leave_fine_acq4_pct": pumpcalc.switching_duty(*divided["up"], 0),
            "preset_ok": int(preset[0] < 0.2 * vdd)}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SpiceError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise SpiceError(f"{log} was not written")

    print(f"reading the duty sweeps from {log}", flush=True)
    figures = parse_figures(log.read_text())
    for direction, (duties, states) in sweeps(figures, float(vdd)).items():
        print(f"lc {direction} the sweep: " + " ".join(f"{duty:g}:{state}" for duty, state in zip(duties, states)))
    for direction, (duties, states) in sweeps(figures, float(vdd), STATE_ACQ4, 100).items():
        print(f"lc {direction} the divided sweep: "
              + " ".join(f"{duty:g}:{state}" for duty, state in zip(duties, states)))
    for name, value in thresholds(figures, float(vdd)).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, pumpcalc.PumpCalcError, ValueError) as error:
        print(f"range figures failed: {error}", file=sys.stderr)
        sys.exit(1)
