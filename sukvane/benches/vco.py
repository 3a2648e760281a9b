"""Oscillator tuning bench"""

import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import search
from sukvane import measure, search_tuning, spice
from sukvane.vco_curve import measure_curves

BANDS = range(16)
EDGE_BANDS = (0, 15)
VCTRLS = np.round(np.arange(0.5, 1.3001, 0.1), 2)
WINDOW = (0.5, 1.3)
TARGETS = (600e6, 700e6, 800e6)
GAIN_RANGE = (0.22, 0.44)
HOLD_TEMPS = (-40.0, 125.0)
HOLD_SUPPLY = 1.71
NEAR_POINTS = 3
REFERENCE_HZ = 100e6
PRESET_LEVELS = {search.LOW: 1 / 3, search.MID: 1 / 2, search.HIGH: 2 / 3}
LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "sukvane.limits.toml"

# Read no hold root past the preset levels, because 20 mV above the top one the quadratic through
# 0.6, 0.9 and 1.2 V already read up to 5.5 mV low against the stepped sweep (schematic, ss at
# -40 C, CI run of commit 03c052d)
SPAN_MARGIN = 0.0


def search_range(curve, vdd):
    """Frequencies of one band at vctrl = VDD/3 and 2VDD/3, where band search counts it."""
    control, frequency = curve
    return (float(np.interp(vdd / 3, control, frequency)),
            float(np.interp(2 * vdd / 3, control, frequency)))


def curve_counter(curves, vdd):
    """count(band, psel) of the logic's search from measured curves: edges of fvco/32 in one window."""
    def count(band, psel):
        if band not in curves:
            raise measure.MeasureError(f"search asked for band {band}, which was not measured")
        if psel not in PRESET_LEVELS:
            raise measure.MeasureError(f"search asked for preset level {psel}")
        control, frequency = _sorted_curve(curves[band])
        level = PRESET_LEVELS[psel] * vdd
        if not control[0] - 1e-9 <= level <= control[-1] + 1e-9:
            raise measure.MeasureError(f"band {band} was not measured at {level:.3f} V")
        rate = float(np.interp(level, control, frequency)) / (4 * search.SEARCH_DIVIDE)
        return int(math.floor(rate * search.WINDOW_CYCLES / REFERENCE_HZ))
    return count


def divide_for(target):
    """Divide ratio of a target output frequency."""
    divide = round(target / REFERENCE_HZ)
    if divide not in (6, 7, 8) or abs(divide * REFERENCE_HZ - target) > 1.0:
        raise measure.MeasureError(f"{target / 1e6:g} MHz is not 6, 7 or 8 times the reference")
    return divide


def search_band(curves, vdd, target):
    """Band that the logic's search takes for target on these curves, or raise on cal_fail."""
    result = search.band_search(curve_counter(curves, vdd), divide_for(target))
    if result.cal_fail:
        raise measure.MeasureError(f"search raises cal_fail for {target / 1e6:.0f} MHz (band {result.band})")
    return result.band


def search_margin(curve, vdd, target):
    """Distance of target inside one band's range between VDD/3 and 2VDD/3, in percent, negative outside."""
    low, high = search_range(curve, vdd)
    return 100 * min(target - low, high - target) / target


def _sorted_curve(curve):
    """Return a band's vctrl and frequency as float vectors in rising vctrl, or raise."""
    try:
        control, frequency = curve
    except (TypeError, ValueError) as error:
        raise measure.MeasureError("a curve is not a (vctrl, frequency) pair") from error
    control, frequency = measure._series(control, frequency, names=("vctrl", "frequency"))
    if control.size < 2:
        raise measure.MeasureError("a curve needs at least two points")
    order = np.argsort(control, kind="stable")
    control, frequency = control[order], frequency[order]
    if np.any(np.diff(control) <= 0):
        raise measure.MeasureError("a curve repeats a vctrl point")
    if np.any(frequency <= 0):
        raise measure.MeasureError("a curve holds a frequency that is not positive")
    return control, frequency


def gain_steps(curve, low, high):
    """Kvco/f in 1/V of each sweep step that overlaps [low, high], from the log slope of the step."""
    control, frequency = _sorted_curve(curve)
    if low >= high:
        raise measure.MeasureError(f"gain window [{low}, {high}] is empty")
    if control[0] > low or control[-1] < high:
        raise measure.MeasureError(f"the curve does not span {low:.3f} to {high:.3f} V")
    slopes = np.diff(np.log(frequency)) / np.diff(control)
    overlap = (control[1:] > low) & (control[:-1] < high)
    return slopes[overlap]


def worst_gain(values, limits=GAIN_RANGE):
    """Value with the least margin inside limits, so one outside them beats every one inside."""
    (values,) = measure._series(values, names=("gains",))
    low, high = limits
    margins = np.minimum(values - low, high - values)
    return float(values[int(np.argmin(margins))])


def vctrl_for(curve, target):
    """vctrl that gives target on a rising curve, extended linearly past its end points."""
    control, frequency = _sorted_curve(curve)
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the curve does not rise with vctrl")
    if target < frequency[0]:
        pair = slice(0, 2)
    elif target > frequency[-1]:
        pair = slice(-2, None)
    else:
        return float(np.interp(target, frequency, control))
    (v0, v1), (f0, f1) = control[pair], frequency[pair]
    return float(v0 + (target - f0) * (v1 - v0) / (f1 - f0))


def preset_vctrl(curve, target, margin=0.0):
    """vctrl for target from ln f as a quadratic in vctrl through a band's three preset points.

    Returns None where the rising root lies more than margin outside the points' span, or where
    the quadratic does not rise across the span or never reaches target while rising."""
    control, frequency = _sorted_curve(curve)
    if control.size != 3:
        raise measure.MeasureError(f"a preset curve needs exactly three points, not {control.size}")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the preset points do not rise with vctrl")
    if isinstance(target, bool) or not isinstance(target, (int, float, np.floating)) or not target > 0:
        raise measure.MeasureError(f"{target!r} is not a target frequency")

    # Fit about the middle level, so that the root is well conditioned
    centre = control[1]
    offset = control - centre
    square, slope, constant = np.linalg.solve(np.vander(offset, 3), np.log(frequency) - math.log(target))
    if min(slope + 2 * square * offset[0], slope + 2 * square * offset[-1]) <= 0:
        return None

    # Take the rising root in a form that also holds for a straight line
    discriminant = slope * slope - 4 * square * constant
    if discriminant < 0:
        return None
    vctrl = float(centre - 2 * constant / (slope + math.sqrt(discriminant)))
    if not control[0] - margin <= vctrl <= control[-1] + margin:
        return None
    return vctrl


def window_margin(vctrl, window=WINDOW):
    """Distance in volts of vctrl inside the tuning window, negative outside."""
    return min(vctrl - window[0], window[1] - vctrl)


def corner_temp():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise spice.SpiceError("SIGNOFF_TEMP is not set")
    return float(value)


def at_own_corner(name, vdd, temp, limits=LIMITS, extra=None):
    """True when vdd and temp are the named corner's own, False at a crossing of it.

    Corners come from the locked limits and from the configuration that SUKVANE_CORNERS names,
    which holds corners of its own such as the passive crossings."""
    extra = os.environ.get("SUKVANE_CORNERS") if extra is None else extra
    corners = []
    for path in [limits] + ([extra] if extra else []):
        try:
            corners += tomllib.loads(Path(path).read_text()).get("corner", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise spice.SpiceError(f"{path} can't be read: {error}") from error
    found = [corner for corner in corners if corner.get("name") == name]
    if len(found) != 1:
        raise spice.SpiceError(f"corner {name} is not defined exactly once")
    try:
        own_vdd, own_temp = float(found[0]["vdd"]), float(found[0]["temp"])
    except (KeyError, TypeError, ValueError) as error:
        raise spice.SpiceError(f"corner {name} has no numeric vdd and temp") from error
    return abs(vdd - own_vdd) < 1e-6 and abs(temp - own_temp) < 1e-6


def curve_simulator(curves):
    """simulate(bands, levels, wave) of search_tuning that reads measured curves instead of running."""
    def simulate(bands, levels, wave):
        found = {}
        for band in bands:
            if band not in curves:
                raise measure.MeasureError(f"search asked for band {band}, which was not measured")
            control, frequency = _sorted_curve(curves[band])
            if levels[0] < control[0] - 1e-9 or levels[-1] > control[-1] + 1e-9:
                raise measure.MeasureError(f"band {band} was not measured at the preset levels")
            found[band] = (np.array(levels), np.interp(levels, control, frequency))
        return found
    return simulate


def searched_bands(tuning, targets=TARGETS):
    """Every band that search or a one-count error takes for each target, the search's own first."""
    bands = {}
    for target in targets:
        own = tuning.results[target].band
        if tuning.results[target].cal_fail:
            raise measure.MeasureError(f"search raises cal_fail for {target / 1e6:.0f} MHz (band {own})")
        bands[target] = [own] + [band for band in tuning.error_bands[target] if band != own]
    return bands


def curve_vctrls(chosen, curves):
    """{(band, target): vctrl} on full curves of every band in chosen, which maps a target to bands."""
    vctrls = {}
    for target, options in chosen.items():
        for band in options:
            if band not in curves:
                raise measure.MeasureError(f"band {band} was not measured")
            vctrls[band, target] = vctrl_for(curves[band], target)
    return vctrls


def near_points(estimates, grid=VCTRLS, count=NEAR_POINTS):
    """Run of grid points that covers the count points nearest each estimate."""
    grid = np.asarray(grid, dtype=float)
    firsts, lasts = [], []
    for estimate in estimates:
        centre = int(np.argmin(np.abs(grid - estimate)))
        first = min(max(centre - count // 2, 0), grid.size - count)
        firsts.append(first)
        lasts.append(first + count)
    return [float(value) for value in grid[min(firsts):max(lasts)]]


def settled_on(vctrl, control, grid=VCTRLS):
    """True when vctrl lies between the tuned points, or past them only beyond the grid's end."""
    low = vctrl >= control[0] - 1e-9 or control[0] <= grid[0] + 1e-9
    high = vctrl <= control[-1] + 1e-9 or control[-1] >= grid[-1] - 1e-9
    return bool(low and high)


def preset_vctrls(tuning, simulate, chosen, tune_window):
    """{(band, target): vctrl} at one end from each band's preset points there.

    Bands that the search at this end did not reach are tuned at the preset levels first. Where
    the quadratic gives no root inside the levels' span, tune_window({band: points}) returns the
    band's curve at a few sweep points near the estimate, and vctrl is read from them."""
    wanted = sorted({band for options in chosen.values() for band in options})
    search_tuning.measure_bands(tuning, simulate, wanted)
    presets = tuning.curves()
    vctrls, outside = {}, {}
    for target, options in chosen.items():
        for band in options:
            vctrl = preset_vctrl(presets[band], target, SPAN_MARGIN)
            if vctrl is None:
                outside[band, target] = vctrl_for(presets[band], target)
            else:
                vctrls[band, target] = vctrl

    # Tune window points near each root outside the span, moving on until they hold it
    rounds = 0
    while outside:
        if rounds == len(VCTRLS):
            raise measure.MeasureError(f"no run of sweep points holds the vctrl of band {next(iter(outside))[0]}")
        rounds += 1
        requests = {}
        for (band, target), estimate in outside.items():
            requests.setdefault(band, []).append(estimate)
        requests = {band: near_points(estimates) for band, estimates in requests.items()}
        curves = tune_window(requests)
        remaining = {}
        for (band, target), estimate in outside.items():
            if band not in curves:
                raise measure.MeasureError(f"band {band} was not tuned near {estimate:.3f} V")
            control, _ = _sorted_curve(curves[band])
            vctrl = vctrl_for(curves[band], target)
            if settled_on(vctrl, control):
                vctrls[band, target] = vctrl
            else:
                remaining[band, target] = vctrl
        outside = remaining
    return vctrls


def window_tuner(folder, includes, vdd, temp, name, jobs):
    """tune_window of preset_vctrls on ngspice runs, one stepped deck for each set of points."""
    runs = []

    def tune_window(requests):
        groups = {}
        for band, points in requests.items():
            groups.setdefault(tuple(points), []).append(band)
        curves = {}
        for points, group in groups.items():
            runs.append(points)
            print(f"tuning bands {', '.join(str(band) for band in group)} at "
                  f"{', '.join(f'{value:.1f}' for value in points)} V, outside the preset span", flush=True)
            curves.update(measure_curves(folder, includes, vdd, group, points, name=f"{name}_near{len(runs)}",
                                         temp=temp, jobs=jobs))
        return curves
    return tune_window


def hold_cases(bands, vctrls):
    """Margins of every start temperature, target and band that search can take there.

    bands maps a start temperature to {target: bands}, and vctrls the other end to
    {(band, target): vctrl}. Returns a list of (start, end, target, band, vctrl, margin in V)."""
    if set(bands) != set(vctrls) or len(bands) != 2:
        raise measure.MeasureError("hold needs bands at exactly two temperatures")
    cases = []
    for start, chosen in bands.items():
        (end,) = [temp for temp in bands if temp != start]
        for target, options in chosen.items():
            for band in options:
                if (band, target) not in vctrls[end]:
                    raise measure.MeasureError(f"band {band} has no vctrl for {target / 1e6:.0f} MHz at {end:g} C")
                vctrl = vctrls[end][band, target]
                cases.append((start, end, target, band, vctrl, window_margin(vctrl)))
    return cases


def worst_case(cases):
    """Hold case with the least margin."""
    if not cases:
        raise measure.MeasureError("hold gave no cases")
    return min(cases, key=lambda case: case[-1])


def measure_hold(folder, includes, vdd, temp, curves, jobs=1):
    """Search at each end of the temperature range and find the vctrl of its bands at the other end.

    Search counts only the bands and preset levels that it and a one-count error ask for, and
    the other end reads each band from its preset points there. curves, when given, are every
    band's curves at temp and vdd, and are used whole where temp is an end."""
    tag = f"{vdd:g}v"

    # Search at both ends at once, each on the bands that it asks for
    def search_at(start):
        if curves is not None and start == temp:
            simulator = curve_simulator(curves)
        else:
            simulator = search_tuning.spice_simulator(folder, includes, vdd, start, jobs, f"search{start:+.0f}_{tag}")
        return simulator, search_tuning.tune_search(simulator, vdd)

    with ThreadPoolExecutor(max_workers=len(HOLD_TEMPS)) as pool:
        searched = dict(zip(HOLD_TEMPS, pool.map(search_at, HOLD_TEMPS)))
    bands = {start: searched_bands(tuning) for start, (_, tuning) in searched.items()}

    # vctrl of those bands at the other end, both ends at once
    def vctrls_at(end):
        (start,) = [other for other in HOLD_TEMPS if other != end]
        if curves is not None and end == temp:
            return curve_vctrls(bands[start], curves)
        simulator, tuning = searched[end]
        tune_window = window_tuner(folder, includes, vdd, end, f"hold{end:+.0f}_{tag}", jobs)
        return preset_vctrls(tuning, simulator, bands[start], tune_window)

    with ThreadPoolExecutor(max_workers=len(HOLD_TEMPS)) as pool:
        vctrls = dict(zip(HOLD_TEMPS, pool.map(vctrls_at, HOLD_TEMPS)))
    return hold_cases(bands, vctrls)


def main():
    vdd = spice.corner_vdd()
    temp = corner_temp()
    folder = spice.work_dir()
    includes = spice.signoff_includes()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise spice.SpiceError("SIGNOFF_CORNER is not set")
    jobs = spice.bench_jobs()

    # Judge only the range at a crossing, on the slowest and fastest bands
    own = at_own_corner(corner, vdd, temp)
    if not own:
        print(f"run at {vdd:g} V and {temp:g} C crosses corner {corner}: only the range is judged here, so "
              f"only bands {EDGE_BANDS[0]} (every band capacitor in, the slowest) and {EDGE_BANDS[1]} "
              f"(none, the fastest) are run, and the hold margin is measured at the corner itself, "
              f"whose hold covers both temperature ends at {HOLD_SUPPLY:g} V")
    curves = measure_curves(folder, includes, vdd, BANDS if own else EDGE_BANDS, VCTRLS, jobs=jobs)

    # Range and overlap inside the tuning window
    figures = measure.band_figures(curves, low=WINDOW[0], high=WINDOW[1])
    print(f"f_low_mhz = {figures['f_low'] / 1e6:.1f}")
    print(f"f_high_mhz = {figures['f_high'] / 1e6:.1f}")
    if not own:
        spice.print_processor_minutes()
        return 0
    print(f"overlap_pct = {figures['overlap_pct']:.1f}")

    # Step between adjacent bands at mid-rail against each band's range between VDD/3 and 2VDD/3
    for band in list(BANDS)[:-1]:
        centres = [float(np.interp(vdd / 2, *_sorted_curve(curves[k]))) for k in (band, band + 1)]
        ranges = [100 * (high / low - 1) for low, high in (search_range(curves[k], vdd) for k in (band, band + 1))]
        print(f"band {band} to {band + 1}: step {100 * (centres[1] / centres[0] - 1):.1f}% at mid-rail, "
              f"ranges {ranges[0]:.1f}% and {ranges[1]:.1f}%")

    # Bands that the logic's search takes for each target, with a count one off either way, and
    # the target's margin inside each
    tuning = search_tuning.tune_search(curve_simulator(curves), vdd)
    for target in TARGETS:
        result = tuning.results[target]
        if result.cal_fail:
            print(f"search raises cal_fail for {target / 1e6:.0f} MHz (band {result.band})")
        for band in [result.band] + [other for other in tuning.error_bands[target] if other != result.band]:
            margin = search_margin(curves[band], vdd, target)
            how = "search takes" if band == result.band else "a one-count error takes"
            print(f"{how} band {band} for {target / 1e6:.0f} MHz, {margin:.2f}% inside its range")
            print(f"search_margin_pct = {margin:.2f}")

    # Kvco/f of every band
    # Each 0.1 V sweep step that overlaps VDD/3 to 2VDD/3 gives the log slope of its chord, and
    # the step nearest an edge of 0.22 to 0.44 /V, or farthest outside it, is the band's figure.
    # The least step over the whole window is printed apart.
    least = math.inf
    for band in BANDS:
        steps = gain_steps(curves[band], vdd / 3, 2 * vdd / 3)
        print(f"band {band} Kvco/f over the steps: " + " ".join(f"{value:.3f}" for value in steps))
        print(f"kvco_over_f_per_v = {worst_gain(steps):.3f}")
        least = min(least, float(np.min(gain_steps(curves[band], *WINDOW))))
    print(f"kvco_over_f_window_min_per_v = {least:.3f}")

    # Hold of each target from one end of the temperature range to the other
    # It runs at the corner's own supply and at the low end of the supply range.
    # The supplies run at once, since each waits on its searches' waves.
    worst = math.inf
    supplies = sorted({vdd, HOLD_SUPPLY}, reverse=True)
    with ThreadPoolExecutor(max_workers=len(supplies)) as pool:
        held_cases = list(pool.map(lambda supply: measure_hold(folder, includes, supply, temp,
                                                               curves if supply == vdd else None, jobs), supplies))
    for supply, cases in zip(supplies, held_cases):
        for start, end, target, band, vctrl, held in cases:
            print(f"at {supply:g} V, search at {start:g} C takes band {band} for {target / 1e6:.0f} MHz, "
                  f"which needs vctrl {vctrl:.3f} V at {end:g} C (margin {held * 1e3:.0f} mV)")
        worst = min(worst, worst_case(cases)[-1])
    print(f"hold_margin_mv = {worst * 1e3:.0f}")
    spice.print_processor_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
