"""Ring core band ends"""

import math
import sys
from pathlib import Path

from sukvane import measure, spice, vco_curve

ROOT = Path(__file__).resolve().parents[2]
BANDS = (0, 15)
STEP = 10e-12
STEPS_PER_CYCLE = 50
WINDOW = (0.5, 1.3)
LEAST_GAIN = 0.22

# Blocks that bias and load the ring
# They are no cells of the ring's configuration, so the bench reads their schematics itself.
COMPANIONS = ("bias_gen", "vco_ctrl", "phase_buf")


def includes(root=ROOT):
    """Corner header and ring netlist from signoff, then the schematics of the blocks around the ring."""
    lines = [spice.signoff_includes()]
    for name in COMPANIONS:
        path = Path(root) / "circuits" / f"{name}.spice"
        if not path.is_file():
            raise spice.SpiceError(f"{path} is missing")
        lines.append(f".include {path}")
    return "\n".join(lines)


def band_frequencies(curves, vctrl, bands=BANDS, step=STEP):
    """{band: frequency in Hz} at vctrl from measured curves, each with STEPS_PER_CYCLE steps or more."""
    found = {}
    for band in bands:
        if band not in curves:
            raise measure.MeasureError(f"band {band} was not measured")
        control, frequency = curves[band]
        matches = [index for index, value in enumerate(control) if abs(value - vctrl) < 1e-6]
        if len(matches) != 1:
            raise measure.MeasureError(f"band {band} holds no single point at {vctrl:.3f} V")
        value = float(frequency[matches[0]])
        if not value > 0:
            raise measure.MeasureError(f"band {band} reads {value:g} Hz")
        if value * step * STEPS_PER_CYCLE > 1 + 1e-9:
            raise measure.MeasureError(f"band {band} at {value / 1e6:.0f} MHz gets fewer than "
                                       f"{STEPS_PER_CYCLE} steps of {step * 1e12:g} ps a cycle")
        found[band] = value
    return found


def near_end(band, window=WINDOW):
    """The window's bottom for the slowest band and its top for the fastest."""
    if band not in BANDS:
        raise measure.MeasureError(f"band {band} has no window end")
    return window[0] if band == BANDS[0] else window[1]


def window_end(frequency, vctrl, band, window=WINDOW, gain=LEAST_GAIN):
    """Frequency that a band reaches at the window's near end from frequency at vctrl, at the least gain.

    Band 0 is carried down to the bottom of the window and band 15 up to its top, so that the
    figure errs towards failing wherever the real Kvco/f is higher."""
    end = near_end(band, window)
    if not frequency > 0 or not window[0] < vctrl < window[1]:
        raise measure.MeasureError(f"{frequency:g} Hz at {vctrl:g} V can't be carried to the window's end")
    return frequency * math.exp(gain * (end - vctrl))


def main():
    vdd = spice.corner_vdd()
    folder = spice.work_dir()
    vctrl = round(vdd / 2, 4)

    # Run each band once at mid-rail
    print(f"running bands {', '.join(map(str, BANDS))} at vctrl {vctrl:g} V", flush=True)
    curves = vco_curve.measure_curves(folder, includes(), vdd, BANDS, [vctrl], name="ring", step=STEP)

    # Report each band's frequency
    for band, value in band_frequencies(curves, vctrl).items():
        reached = window_end(value, vctrl, band)
        print(f"band {band} runs at {value / 1e6:.1f} MHz at {vctrl:g} V, which carries to "
              f"{reached / 1e6:.1f} MHz at {near_end(band):g} V at {LEAST_GAIN:g} /V")
        print(f"band{band}_mhz = {value / 1e6:.1f}")
        print(f"band{band}_window_end_mhz = {reached / 1e6:.1f}")
    spice.print_processor_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
