"""Charge pump summary figures"""

import os
import re
import sys
from pathlib import Path

from sukvane import pumpcalc
from sukvane.decks import parse_figures
from sukvane.spice import SpiceError

PUMPS = ("fine", "coarse")
DIRECTIONS = ("up", "dn")
CODES = (0, 1, 2, 3)
MIDDLE_MV = 900
COPY = re.compile(r"(fine|coarse)_(up|dn)_c(\d)_(\d+)_ua")


def tables(figures):
    """{pump: {(direction, code, level in mV): current in uA}} from the deck's figures of each copy."""
    result = {pump: {} for pump in PUMPS}
    for name, values in figures.items():
        match = COPY.fullmatch(name)
        if not match:
            continue
        if len(values) != 1:
            raise pumpcalc.PumpCalcError(f"{name} is printed {len(values)} times")
        result[match[1]][match[2], int(match[3]), int(match[4])] = values[0]

    # Check that every pump has every code and direction at the same levels
    levels = sorted({level for table in result.values() for _, _, level in table})
    if MIDDLE_MV not in levels:
        raise pumpcalc.PumpCalcError(f"no currents at {MIDDLE_MV} mV")
    for pump, table in result.items():
        wanted = {(direction, code, level) for direction in DIRECTIONS for code in CODES for level in levels}
        if set(table) != wanted:
            raise pumpcalc.PumpCalcError(f"the {pump} pump lacks {len(wanted - set(table))} of its currents")
    return result


def summary(figures):
    """Coarse to fine ratio, deviation over the window and up to down mismatch, in print order."""
    table = tables(figures)
    fine, coarse = table["fine"], table["coarse"]
    levels = sorted({level for _, _, level in fine})

    # Coarse over fine at mid-rail, up and down
    ratios = []
    for direction in DIRECTIONS:
        ratios += pumpcalc.ratio_range({code: coarse[direction, code, MIDDLE_MV] for code in CODES},
                                       {code: fine[direction, code, MIDDLE_MV] for code in CODES})

    # Worst deviation over the window from mid-rail
    deviation = max(pumpcalc.window_deviation_pct({level: pump[direction, code, level] for level in levels}, MIDDLE_MV)
                    for pump in (fine, coarse) for direction in DIRECTIONS for code in CODES)

    # Up against down at mid-rail
    mismatch = 0.0
    for pump in (fine, coarse):
        for code in CODES:
            down = pump["dn", code, MIDDLE_MV]
            if down == 0:
                raise pumpcalc.PumpCalcError(f"no down current at code {code}")
            mismatch = max(mismatch, abs(pump["up", code, MIDDLE_MV] / down - 1) * 100)

    return {"ratio_min": min(ratios), "ratio_max": max(ratios),
            "window_dev_pct": deviation, "up_dn_mismatch_pct": mismatch}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SpiceError("SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise SpiceError(f"{log} was not written")

    print(f"reading pump currents from {log}", flush=True)
    for name, value in summary(parse_figures(log.read_text())).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, pumpcalc.PumpCalcError) as error:
        print(f"pump figures failed: {error}", file=sys.stderr)
        sys.exit(1)
