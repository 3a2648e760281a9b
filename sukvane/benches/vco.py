"""Oscillator tuning bench"""

import math
import sys

import numpy as np

from sukvane import measure, spice
from sukvane.vco_curve import measure_curves

BANDS = range(8)
VCTRLS = np.round(np.arange(0.5, 1.3001, 0.1), 2)
TARGETS = (600e6, 700e6, 800e6)
GAIN_LOW, GAIN_HIGH = 0.6, 1.2


def search_range(curve, vdd):
    """Frequencies of one band at vctrl = VDD/3 and 2VDD/3, where band search counts it."""
    control, frequency = curve
    return (float(np.interp(vdd / 3, control, frequency)),
            float(np.interp(2 * vdd / 3, control, frequency)))


def search_margin(curves, vdd, target):
    """Largest distance in Hz of target inside any band's search range, negative if none holds it."""
    best = -math.inf
    for curve in curves.values():
        low, high = search_range(curve, vdd)
        best = max(best, min(target - low, high - target))
    return best


def search_band(curves, vdd, target):
    """Band that search picks for target: in range at the thirds, nearest at mid-rail."""
    held = []
    for band, curve in curves.items():
        low, high = search_range(curve, vdd)
        if low <= target <= high:
            middle = float(np.interp(vdd / 2, *curve))
            held.append((abs(middle - target), band))
    if not held:
        raise measure.MeasureError(f"no band holds {target / 1e6:.0f} MHz between VDD/3 and 2VDD/3")
    return min(held)[1]


def normalised_gain(curve):
    """Mean Kvco/f in 1/V over the gain window, from the log slope of the curve."""
    control, frequency = curve
    low = float(np.interp(GAIN_LOW, control, frequency))
    high = float(np.interp(GAIN_HIGH, control, frequency))
    if low <= 0 or high <= 0:
        raise measure.MeasureError("a frequency in the gain window is not positive")
    return math.log(high / low) / (GAIN_HIGH - GAIN_LOW)


def main():
    vdd = spice.corner_vdd()
    folder = spice.work_dir()
    curves = measure_curves(folder, spice.signoff_includes(), vdd, BANDS, VCTRLS)

    # Range and overlap inside the tuning window
    figures = measure.band_figures(curves, low=0.5, high=1.3)
    print(f"f_low_mhz = {figures['f_low'] / 1e6:.1f}")
    print(f"f_high_mhz = {figures['f_high'] / 1e6:.1f}")
    print(f"overlap_pct = {figures['overlap_pct']:.1f}")

    # Band search margin at both ends of the output range
    margin = min(search_margin(curves, vdd, target) for target in (600e6, 800e6))
    print(f"search_margin_mhz = {margin / 1e6:.1f}")

    # Normalised gain of the band that search picks for each output
    # A target that no band holds shows as a negative margin, and has no gain
    for target in TARGETS:
        try:
            band = search_band(curves, vdd, target)
        except measure.MeasureError as error:
            print(error)
            continue
        print(f"band {band} holds {target / 1e6:.0f} MHz")
        print(f"kvco_over_f_per_v = {normalised_gain(curves[band]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
