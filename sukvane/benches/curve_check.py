"""Stepped tuning curve against one transient a point"""

import sys

import numpy as np

from sukvane import measure, spice
from sukvane.benches.vco import VCTRLS
from sukvane.vco_curve import measure_curves

BANDS = (0, 7, 15)


def worst_gap(stepped, points):
    """Largest relative difference in percent between two sets of curves of the same bands and points."""
    if set(stepped) != set(points) or not stepped:
        raise measure.MeasureError("the two sweeps hold different bands")
    worst = 0.0
    for band in stepped:
        (control_a, frequency_a), (control_b, frequency_b) = stepped[band], points[band]
        if len(control_a) != len(control_b) or np.any(np.abs(np.subtract(control_a, control_b)) > 1e-9):
            raise measure.MeasureError(f"band {band} was swept at other points")
        frequency_a, frequency_b = np.asarray(frequency_a, float), np.asarray(frequency_b, float)
        if not (np.all(np.isfinite(frequency_a)) and np.all(frequency_b > 0)):
            raise measure.MeasureError(f"band {band} holds a frequency that is not finite and positive")
        gap = np.abs(frequency_a / frequency_b - 1)
        worst = max(worst, float(np.max(gap)) * 100)
    return worst


def main():
    vdd = spice.corner_vdd()
    folder = spice.work_dir()
    includes = spice.signoff_includes()
    jobs = spice.bench_jobs()

    # Sweep the same bands both ways
    stepped = measure_curves(folder, includes, vdd, BANDS, VCTRLS, name="stepped", jobs=jobs)
    points = measure_curves(folder, includes, vdd, BANDS, VCTRLS, name="points", jobs=jobs, stepped=False)
    for band in BANDS:
        print(f"band {band}: " + " ".join(f"{a / 1e6:.2f}/{b / 1e6:.2f}" for a, b in zip(stepped[band][1], points[band][1])))
    print(f"curve_gap_pct = {worst_gap(stepped, points):.3f}")
    spice.print_processor_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"curve check failed: {error}", file=sys.stderr)
        sys.exit(1)
