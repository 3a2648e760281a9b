#!/usr/bin/env python3
"""Oscillator drift over temperature"""

import argparse
import sys
from pathlib import Path

import numpy as np

from sukvane import measure, spice
from sukvane.vco_curve import measure_curves

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("bias_gen", "vco_ctrl", "ring_core", "phase_buf")
TEMPS = (-40.0, 125.0)
MODELS = "sky130A/libs.tech/combined"
LIBRARIES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
             "models_capacitors")
CORNERS = {
    "tt": ("tt", 1.8, "typical", "typical"),
    "ss": ("ss", 1.71, "high", "high"),
    "ff": ("ff", 1.89, "low", "low"),
    "ss_lowrc": ("ss", 1.71, "low", "low"),
    "ff_highrc": ("ff", 1.89, "high", "high"),
}


def model_lines(process, res, cap):
    """Kit model includes of one process and passive corner, as the sign-off header lists them."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise spice.SpiceError(f"unknown process {process}")
    if res not in ("typical", "low", "high") or cap not in ("typical", "low", "high"):
        raise spice.SpiceError(f"unknown passives res {res} and cap {cap}")
    if (res == "typical") != (cap == "typical"):
        raise spice.SpiceError("the kit has no file for typical passives with another corner")
    kit = spice.kit_root() / MODELS
    continuous = kit / "continuous"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    nominal = {"typical": "nom"}
    paths = [continuous / f"parameters_fet_{process}.spice",
             continuous / f"parameters_res_{nominal.get(res, res)}.spice",
             continuous / f"parameters_cap_{nominal.get(cap, cap)}.spice"]
    paths += [continuous / f"{name}.spice" for name in LIBRARIES]
    paths += [kit / "corners" / f"{process}.spice", kit / "corners" / process / "specialized_cells.spice",
              kit / "rescap" / f"res_{res}__cap_{cap}.spice", kit / "rescap" / f"res_{res}__cap_{cap}__lin.spice"]
    for path in paths:
        if not path.is_file():
            raise spice.SpiceError(f"{path} is missing")
        lines.append(f".include {path}")
    lines.append(".option reltol=1e-3")
    return lines


def deck_includes(process, res, cap, circuits):
    """Model lines and the oscillator's own cells, with circuits mapping a cell to its netlist."""
    lines = model_lines(process, res, cap)
    for cell in CELLS:
        path = Path(circuits[cell])
        if not path.is_file():
            raise spice.SpiceError(f"{path} is missing")
        lines.append(f".include {path.resolve()}")
    return "\n".join(lines)


def drift_table(cold, hot):
    """Percent change of frequency from cold to hot at each band and vctrl of both curve sets.

    cold and hot map a band to (vctrl, frequency), and must hold the same bands and points."""
    if not cold or set(cold) != set(hot):
        raise measure.MeasureError("the two temperatures hold different bands")
    table = {}
    for band in sorted(cold):
        (cold_v, cold_f), (hot_v, hot_f) = cold[band], hot[band]
        cold_v, cold_f = measure._series(cold_v, cold_f, names=("vctrl", "frequency"))
        hot_v, hot_f = measure._series(hot_v, hot_f, names=("vctrl", "frequency"))
        if cold_v.shape != hot_v.shape or np.any(np.abs(cold_v - hot_v) > 1e-9):
            raise measure.MeasureError(f"band {band} has other vctrl points at the two temperatures")
        if np.any(cold_f <= 0) or np.any(hot_f <= 0):
            raise measure.MeasureError(f"band {band} holds a frequency that is not positive")
        table[band] = (cold_v, 100 * (hot_f / cold_f - 1))
    return table


def worst_drift(table):
    """(band, vctrl, percent) of the drift of largest magnitude in a drift table."""
    if not table:
        raise measure.MeasureError("the drift table is empty")
    worst = None
    for band, (control, drift) in table.items():
        index = int(np.argmax(np.abs(drift)))
        if worst is None or abs(drift[index]) > abs(worst[2]):
            worst = (band, float(control[index]), float(drift[index]))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="frequency drift of fixed bands and vctrl from -40 to 125 C")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--vdd", type=float, help="supply, default the corner's own")
    parser.add_argument("--bands", type=int, nargs="+", default=[0, 3, 5, 7])
    parser.add_argument("--vctrl", type=float, nargs="+", default=[0.5, 0.9, 1.3])
    parser.add_argument("--ctrl", default=str(ROOT / "circuits" / "vco_ctrl.spice"),
                        help="netlist of vco_ctrl to use in place of the committed one")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    process, own_vdd, res, cap = CORNERS[arguments.corner]
    vdd = own_vdd if arguments.vdd is None else arguments.vdd
    circuits = {cell: ROOT / "circuits" / f"{cell}.spice" for cell in CELLS}
    circuits["vco_ctrl"] = Path(arguments.ctrl)
    includes = deck_includes(process, res, cap, circuits)
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"drift at {arguments.corner} ({process}, res {res}, cap {cap}), {vdd:g} V, with {arguments.ctrl}",
          flush=True)

    # Tune the same bands and points at both ends
    curves = {temp: measure_curves(folder, includes, vdd, arguments.bands, arguments.vctrl,
                                   name=f"drift{temp:+.0f}", temp=temp, jobs=arguments.jobs)
              for temp in TEMPS}

    # Report each point and the worst
    table = drift_table(curves[TEMPS[0]], curves[TEMPS[1]])
    for band, (control, drift) in table.items():
        cold_f, hot_f = curves[TEMPS[0]][band][1], curves[TEMPS[1]][band][1]
        for index, vctrl in enumerate(control):
            print(f"band {band} at {vctrl:.2f} V: {cold_f[index] / 1e6:.1f} MHz at {TEMPS[0]:g} C, "
                  f"{hot_f[index] / 1e6:.1f} MHz at {TEMPS[1]:g} C, drift {drift[index]:+.2f}%")
    band, vctrl, drift = worst_drift(table)
    print(f"worst drift {drift:+.2f}% in band {band} at {vctrl:.2f} V")
    print(f"drift_pct = {drift:.2f}")
    spice.print_processor_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
