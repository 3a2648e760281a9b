"""Loop model bench"""

import argparse
import math
import os
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import linear, lock, params as loop_params, phase_noise, search, wander
from model.loop import SampledLoop
from sukvane import (bias_chain, decks, edge_noise, isf, jitter, measure, noise_decks, ring_netlist, search_tuning,
                     spice, vco_curve)

ROOT = Path(__file__).resolve().parents[2]
REFERENCE_HZ = 100e6
DIVIDES = (6, 7, 8)
BANDS = search.BANDS
TUNING = ("the bands and preset levels that band search for 600, 700 and 800 MHz asks for on the "
          "floor counts and with a one-count error in any one count, the fastest band at the preset "
          "levels, and the bands the model's searches chose across the window")
ROWS_TUNING = ("the bands and preset levels that band search for 600, 700 and 800 MHz asks for on the "
               "floor counts, the fastest band at the preset levels, and the bands the model's searches "
               "chose across the window")
TEMPERATURE_ENDS = (-40.0, 125.0)
WINDOW = (0.5, 1.3)
WINDOW_STEP = 0.1
MOVED_STEP = 0.2
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Starts of the divided mode across its detector's range of four periods
ACQ4_PERIODS = 4

# Range detector step
JITTER_DIVIDE = 8
RANGE_STOP = 1.2e-6
RANGE_START = 100e-9
EDGE = 100e-12


class BenchError(RuntimeError):
    pass


def preset_points(vdd):
    """The three preset levels, at which band search counts."""
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 0 < vdd < 5:
        raise BenchError(f"the supply {vdd!r} is not a voltage")
    return sorted(round(vdd * fraction, 4) for fraction in (1 / 3, 1 / 2, 2 / 3))


def window_grid(step):
    """Points every step across the tuning window, both ends included."""
    if isinstance(step, bool) or not isinstance(step, (int, float)) or not step > 0:
        raise BenchError(f"the step {step!r} is not a positive voltage")
    count = round((WINDOW[1] - WINDOW[0]) / step)
    if count < 1 or abs(count * step - (WINDOW[1] - WINDOW[0])) > 1e-9:
        raise BenchError(f"a step of {step:g} V does not divide the tuning window")
    return [round(WINDOW[0] + index * step, 3) for index in range(count + 1)]


def tuning_points(vdd):
    """Window points every 0.1 V, and the three preset levels."""
    return sorted(set(window_grid(WINDOW_STEP)) | set(preset_points(vdd)))


def moved_points():
    """Window points at which a chosen band is tuned at another temperature."""
    return window_grid(MOVED_STEP)


def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root, KIT_CELLS)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return f".include {path}"


def range_deck(includes, vdd):
    """Deck that holds upc high from RANGE_START and records the range detector's RC node."""
    return "\n".join([
        "* Range detector time constant", includes, kit_cells(), "",
        f"vsupply vdd 0 {vdd}",
        "vlow low_in 0 0",
        "xlow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2",
        "xbias vdd 0 low nbias pbias ncp pcp bias_gen",
        # Start the reference near its point, as the block benches do
        f".nodeset v(pcp)={vdd - 1.15:.3f} v(ncp)=0.65 v(nbias)=0.78",
        f"vupc upc_in 0 pwl(0 0 {RANGE_START:.4e} 0 {RANGE_START + EDGE:.4e} {vdd})",
        "xupc upc_in 0 0 vdd vdd upc sky130_fd_sc_hd__buf_2",
        "xrange vdd 0 nbias low low upc low lc lcb range_det",
        "xload_lc lc 0 0 vdd vdd lc_load sky130_fd_sc_hd__inv_1",
        "xload_lcb lcb 0 0 vdd vdd lcb_load sky130_fd_sc_hd__inv_1",
        ".ic v(xrange.filtered)=0",
        # Shunt every node by 1 Tohm, because at ff the operating point of the bias with its start-up
        # through a native device otherwise fails its gmin stepping in the reference chain
        ".options method=trap rshunt=1e12",
        ".save v(xrange.filtered)",
        ".control",
        f"tran 1n {RANGE_STOP:.4e} 0 1n",
        "wrdata range_tau.txt v(xrange.filtered)",
        "quit", ".endc", ".end", ""])


def rc_time_constant(time_s, value, start, final):
    """Time constant of a rise from zero towards final after start, fitted over 10 to 90%."""
    time_s, value = np.asarray(time_s, dtype=float), np.asarray(value, dtype=float)
    if time_s.size < 10 or time_s.size != value.size or not final > 0:
        raise BenchError("the range step holds too few points")
    after = time_s > start
    fraction = value[after] / final
    used = (fraction > 0.1) & (fraction < 0.9)
    if np.count_nonzero(used) < 5:
        raise BenchError("the range node never rose through 10 to 90%")
    slope = np.polyfit(time_s[after][used] - start, np.log(1 - fraction[used]), 1)[0]
    if not slope < 0:
        raise BenchError("the range node did not settle towards the supply")
    return -1 / slope


def block_decks(folder, vdd, includes, jobs, niced=True):
    """Run the block decks at once and return their figures."""
    def deck(name):
        return decks.run_deck(name, folder / name, vdd, includes)

    # RC of the range detector from a step
    def range_tau():
        spice.run(range_deck(includes, vdd), folder / "range_tau", "range_tau")
        data = spice.read_wrdata(folder / "range_tau" / "range_tau.txt")
        return rc_time_constant(data["time"], data["v(xrange.filtered)"], RANGE_START, vdd)

    # Longest runs first
    tasks = [("range", lambda: deck("range")), ("div", lambda: deck("div")), ("pfd", lambda: deck("pfd")),
             ("pump", lambda: deck("pump")), ("filter", lambda: deck("filter")), ("range_tau_s", range_tau)]
    return dict(zip([key for key, _ in tasks], spice.run_all(lambda task: task[1](), tasks, jobs, niced)))


def search_points(folder, vdd, includes, jobs, errors=True):
    """Tune the bands that the three searches, and with errors a one-count error, ask for at the
    preset levels, and the fastest band, whose top the divider must count.

    Returns the tuning and the simulator that can add bands to it."""
    simulate = search_tuning.spice_simulator(folder / "vco", includes, vdd, None, jobs, "model_search")
    tuning = search_tuning.tune_search(simulate, vdd, errors=errors)
    search_tuning.measure_bands(tuning, simulate, [max(BANDS)])
    print(f"bands tuned at the preset levels: {' '.join(str(band) for band in tuning.bands())}")
    return tuning, simulate


def one(figures, bench, name):
    values = figures[bench].get(name)
    if not values:
        raise BenchError(f"the {bench} deck gave no {name}")
    return float(values[-1])


def pump_codes(figures, pump, direction):
    """Current of one pump direction at every code at mid-rail, in A."""
    return [one(figures, "pump", f"{pump}_{direction}_c{code}_900_ua") * 1e-6 for code in range(4)]


def source_commit():
    """Short commit of the tree, marked when its circuits or benches differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "sukvane", "model"],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"git can't name the commit: {error}") from error
    return f"{commit} with local changes" if changed else commit


def build_params(figures, curves, vdd, corner, temp, commit, tuning=TUNING):
    run = (f"model bench (python3 -m sukvane.benches.model) at corner {corner}, "
           f"{vdd:g} V, {temp:g} C, commit {commit}")
    return loop_params.LoopParams(
        corner=corner, run=run, vdd=vdd, fref_hz=REFERENCE_HZ, temp_c=temp,
        bands={band: (np.asarray(v), np.asarray(f)) for band, (v, f) in curves.items()},
        tuned_bands=sorted(curves), tuning=tuning,
        fine_up_a=pump_codes(figures, "fine", "up"), fine_dn_a=pump_codes(figures, "fine", "dn"),
        coarse_up_a=pump_codes(figures, "coarse", "up"), coarse_dn_a=pump_codes(figures, "coarse", "dn"),
        dead_zone_s=one(figures, "pfd", "dead_zone_ps") * 1e-12,
        pfd_gain=one(figures, "pfd", "pfd_gain_ua") * 1e-6,
        reset_delay_s=one(figures, "pfd", "reset_gate_to_release_ps") * 1e-12,
        range_enter_duty=one(figures, "range", "enter_fine_pct") / 100,
        range_leave_duty=one(figures, "range", "leave_fine_pct") / 100,
        range_enter_duty_acq4=one(figures, "range", "enter_fine_acq4_pct") / 100,
        range_leave_duty_acq4=one(figures, "range", "leave_fine_acq4_pct") / 100,
        range_tau_s=figures["range_tau_s"],
        r1_ohm=one(figures, "filter", "r1_kohm") * 1e3,
        c1_f=one(figures, "filter", "c1_pf") * 1e-12,
        c2_f=one(figures, "filter", "c2_pf") * 1e-12,
        divider_max_hz=one(figures, "div", "max_clock_mhz") * 1e6,
        fine_bleed_a=one(figures, "pump", "fine_leak_ua") * 1e-6)


def code_name(code):
    return f"{code >> 1}{code & 1}"


def lock_starts(params):
    """First errors of the undivided runs, and of the divided runs, which add starts across the
    divided detector's four periods to the same ones."""
    near = lock.start_errors(params)
    return near, near + lock.start_errors(params, periods=ACQ4_PERIODS)


def describe_starts(params):
    near, divided = lock_starts(params)
    wide = divided[len(near):]

    def span(errors):
        step = (errors[1] - errors[0]) * 1e9
        return f"{errors[0] * 1e9:+.2f} to {errors[-1] * 1e9:+.2f} ns in steps of {step:.2f} ns"
    print(f"lock_time_us covers first errors of {span(near)}, lock_time_acq4_us the same and "
          f"{span(wide)} between the divided edges, each the worst of its runs")


def lock_point(params, band, code, divide, where, diagnostic=False):
    """Print one lock point's figures, and return the problems found.

    A diagnostic point, at a code that search did not give, is printed as plain
    text so that it can't be taken for a figure."""
    model = SampledLoop(params)
    target = divide * params.fref_hz
    vctrl = model.curves[band].solve(target)
    if vctrl is None:
        return [f"N = {divide} {where}: band {band} never reaches {target / 1e6:.0f} MHz"]
    inside = WINDOW[0] <= vctrl <= WINDOW[1]
    print(f"divide by {divide} {where}: band {band}, code {code_name(code)}, lock vctrl {vctrl:.3f} V"
          f"{'' if inside else ' (outside the tuning window)'}, "
          f"Kvco/f {model.curves[band].slope(vctrl) / target:.3f} /V", flush=True)
    try:
        fine = linear.pump_figures(params, model, band, code, divide, vctrl, "fine")
        coarse = linear.pump_figures(params, model, band, code, divide, vctrl, "coarse")
    except linear.LinearError as error:
        return [f"N = {divide} {where}: {error}"]
    near, wide = lock_starts(params)
    run = lock.worst(lock.lock_runs(params, band, code, divide, near))
    divided_runs = lock.lock_runs(params, band, code, divide, wide, acq4=True)
    divided = lock.worst(divided_runs)
    values = [("fine_bw_mhz", fine.bandwidth_hz / 1e6, 3), ("fine_pm_deg", fine.phase_margin_deg, 2),
              ("coarse_bw_mhz", coarse.bandwidth_hz / 1e6, 3), ("coarse_pm_deg", coarse.phase_margin_deg, 2)]
    if math.isfinite(run.lock_time_s):
        values.append(("lock_time_us", run.lock_time_s * 1e6, 3))
    if math.isfinite(divided.lock_time_s):
        values.append(("lock_time_acq4_us", divided.lock_time_s * 1e6, 3))
        if math.isfinite(run.lock_time_s):
            values.append(("lock_time_acq4_ratio", divided.lock_time_s / run.lock_time_s, 2))
    if diagnostic:
        print("diagnostic only, " + ", ".join(f"{name} {value:.{digits}f}" for name, value, digits in values))
    else:
        for name, value, digits in values:
            print(f"{name} = {value:.{digits}f}")
    print(f"acq4: {lock.worst(divided_runs[:len(near)]).lock_time_s * 1e6:.3f} us over the one-period "
          f"starts, {lock.worst(divided_runs[len(near):]).lock_time_s * 1e6:.3f} us over the four-period "
          f"starts, the worst from {divided.start_error_s * 1e9:+.2f} ns")
    limit = lock.MAX_CYCLES / params.fref_hz * 1e6
    problems = []
    if not math.isfinite(run.lock_time_s):
        problems.append(f"N = {divide} {where}: no lock within {limit:.0f} us "
                        f"from a first error of {run.start_error_s * 1e9:+.2f} ns")
    if not math.isfinite(divided.lock_time_s):
        problems.append(f"N = {divide} {where}: no lock with acq4 within {limit:.0f} us "
                        f"from a first error of {divided.start_error_s * 1e9:+.2f} ns")
    return problems


def model_search(figures, tuning, simulate, vdd, corner, temp, commit, divide, moves=True):
    """band_search on the sampled loop at the preset levels, tuning any band that it, or the same
    search with any one of its counts moved by one, asks for and that is not tuned yet.

    The logic's windows can count one edge more or fewer than the model's, so the logic bench
    needs every band that such a search reaches. moves False leaves those searches out."""
    def run(index=None, error=0):
        while True:
            loop = SampledLoop(build_params(figures, tuning.curves(), vdd, corner, temp, commit))
            count = search.loop_counter(loop)

            def tuned_count(band, psel):
                if band not in loop.curves:
                    raise search_tuning.Unmeasured(band)
                return count(band, psel)
            counter = tuned_count if index is None else search_tuning.moved_counter(tuned_count, index, error)
            try:
                return search.band_search(counter, divide)
            except search_tuning.Unmeasured as need:
                print(f"search N = {divide} on the model asks for band {need.band}, which is tuned now")
                search_tuning.measure_bands(tuning, simulate, [need.band])

    result = run()
    if not moves:
        return result
    for index in range(len(result.counts)):
        for error in search_tuning.ERRORS:
            run(index, error)
    return result


def nearest_allowed_code(result):
    """The code search would give, or for a failed search the end of the code range nearest its wish."""
    if result.code is not None:
        return result.code
    if not math.isfinite(result.scale):
        return None
    return 0 if result.scale < 1 else len(search.SCALES) - 1


def curve_at(folder, includes, vdd, band, temp):
    """Tuning curve of one band across the window, with the corner's models at another temperature."""
    return vco_curve.measure_curves(folder, includes, vdd, [band], moved_points(), name=f"model_vco_{temp:g}",
                                    temp=temp)[band]


def other_temperatures(temp):
    return [end for end in TEMPERATURE_ENDS if abs(end - temp) > 1]


def model_part(folder, includes, vdd, corner, temp, jobs, moves=True, niced=True, divides=DIVIDES, errors=True):
    """Measure the blocks, write the parameters, search and print every lock point.

    With moves, the lock points after the temperature moves to the other ends are
    printed too. Search runs for each ratio in divides. With errors, every band that a
    one-count error in the logic's or the model's search reaches is tuned too, as the
    logic bench's recorded parameter sets need. Returns the parameters, the search
    results and the problems found."""
    commit = source_commit()
    figures = block_decks(folder, vdd, includes, jobs, niced)
    blocks = spice.processor_minutes()
    print(f"block decks took {blocks:.1f} processor-minutes")
    tuning, simulate = search_points(folder, vdd, includes, jobs, errors)
    print(f"preset levels of {len(tuning.bands())} bands took {spice.processor_minutes() - blocks:.1f} "
          f"processor-minutes")
    blocks = spice.processor_minutes()

    # Band search as the logic runs it
    # The model's windows count with the preset's settling, so a count can differ by one from the
    # floor count of the tuned point, and a band that no search on the floor counts asked for is
    # tuned when the model's search asks for it.
    problems = []
    results = {}
    for divide in divides:
        result = model_search(figures, tuning, simulate, vdd, corner, temp, commit, divide, moves=errors)
        counts = " ".join(f"{band}/{psel}:{count}" for band, psel, count in result.counts)
        print(f"search N = {divide}: band {result.band}, counts {counts}, gain count {result.gain}, "
              f"wanted scale {result.scale:.3f}, cal_fail {int(result.cal_fail)}")
        if result.cal_fail:
            problems.append(f"calibration fails for N = {divide} (band {result.band}, "
                            f"wanted pump scale {result.scale:.3f})")
        results[divide] = result
    curves = tuning.curves()

    # Bands that a one-count error can take, judged from their preset levels
    for target, bands in tuning.error_bands.items():
        for band in bands:
            low, high = tuning.points[band, search.LOW], tuning.points[band, search.HIGH]
            margin = 100 * min(target - low, high - target) / target
            print(f"{target / 1e6:.0f} MHz with a one-count error: band {band} spans {low / 1e6:.1f} to "
                  f"{high / 1e6:.1f} MHz between VDD/3 and 2VDD/3, target {margin:.2f}% inside")
    if not errors:
        print("bands that only a one-count error reaches are left out")

    # Tune the chosen bands across the window, and with moves at the other temperatures
    # Only these bands reach a lock point, so the others keep their three preset levels. A chosen band
    # is tuned in one sweep through every tuning point, which replaces its preset levels, because two
    # sweeps merged put points 0.03 V apart whose steps had settled differently: at ss on commit 22dcd10
    # the local Kvco/f between them read 0.07 to 0.55 /V, and the fine bandwidth 4.64 MHz. At the other
    # temperatures a point every 0.2 V moved no bandwidth at tt or ff by more than 0.7%, and no lock
    # time by more than one reference cycle, from a point every 0.1 V. The lock points there lay
    # between 0.83 and 1.24 V in the CI run of commit 03c052d (schematic), so they keep both window ends.
    chosen = sorted({result.band for result in results.values()})
    others = other_temperatures(temp) if moves else []
    tasks = [(None, number) for number in chosen] + [(other, number) for other in others for number in chosen]

    def tune(task):
        other, number = task
        if other is None:
            return vco_curve.measure_curves(folder / "vco" / f"band{number}", includes, vdd, [number],
                                            tuning_points(vdd), name="model_vco_window")[number]
        return curve_at(folder / f"vco_{other:g}" / f"band{number}", includes, vdd, number, other)

    tuned = dict(zip(tasks, spice.run_all(tune, tasks, jobs, niced)))
    print(f"tuning of the chosen bands took {spice.processor_minutes() - blocks:.1f} processor-minutes")
    for number in chosen:
        curves[number] = tuned[(None, number)]
    params = build_params(figures, curves, vdd, corner, temp, commit, TUNING if errors else ROWS_TUNING)
    path = folder / f"loop_params_{corner}.json"
    loop_params.save(params, path)
    print(f"wrote {path}, with bands {', '.join(str(number) for number in chosen)} tuned across the window")
    print(f"dead_zone_ps = {params.dead_zone_s * 1e12:.2f}")
    print(f"range_tau_ns = {params.range_tau_s * 1e9:.1f}")

    # Divider against the highest frequency that search can count
    top = float(SampledLoop(params).curves[max(BANDS)](2 * vdd / 3))
    print(f"div_margin_mhz = {(params.divider_max_hz - top) / 1e6:.1f}")
    if params.divider_max_hz < top:
        problems.append(f"the divider stops at {params.divider_max_hz / 1e6:.0f} MHz, "
                        f"under band {max(BANDS)} at 2VDD/3 ({top / 1e6:.0f} MHz)")

    # Lock points at the corner
    # After a failed search the figures at the nearest end of the code range are
    # printed as a diagnostic, to size the circuit change that would fix it.
    failed = bool(problems)
    describe_starts(params)
    started = time.process_time()
    for divide in divides:
        result = results[divide]
        code = nearest_allowed_code(result)
        if code is None:
            continue
        problems += lock_point(params, result.band, code, divide, f"at {temp:g} C", failed)

    # Lock points after the temperature moves, with band and code kept
    if not moves:
        print(f"lock points took {time.process_time() - started:.0f} s of processor time")
        return params, results, problems
    for other in others:
        bands = dict(params.bands)
        bands.update({number: tuned[(other, number)] for number in chosen})
        shifted = replace(params, bands=bands, temp_c=other)
        for divide in divides:
            result = results[divide]
            code = nearest_allowed_code(result)
            if code is None:
                continue
            problems += lock_point(shifted, result.band, code, divide, f"moved from {temp:g} to {other:g} C", failed)
    print(f"lock points took {time.process_time() - started:.0f} s of processor time")
    return params, results, problems


def jitter_part(folder, includes, params, results, corner):
    """Print the jitter estimate at the 800 MHz lock point, and return the problems found."""
    result = results.get(JITTER_DIVIDE)
    code = None if result is None else nearest_allowed_code(result)
    if code is None:
        return [f"no lock point at N = {JITTER_DIVIDE} for the jitter estimate"]
    target = JITTER_DIVIDE * params.fref_hz
    vctrl = SampledLoop(params).curves[result.band].solve(target)
    if vctrl is None:
        return [f"band {result.band} never reaches {target / 1e6:.0f} MHz for the jitter estimate"]
    started = spice.processor_minutes()
    print(f"jitter estimate at N = {JITTER_DIVIDE}: band {result.band}, code {code_name(code)}, "
          f"vctrl {vctrl:.4f} V", flush=True)
    value = jitter.estimate(folder / "jitter", includes, params, result.band, code, JITTER_DIVIDE, vctrl,
                            params.temp_c)
    jitter.report(value)
    path = folder / f"phase_noise_{corner}.csv"
    jitter.write_csv(value, path)
    print(f"wrote {path}")
    print(f"jitter estimate took {spice.processor_minutes() - started:.1f} processor-minutes")
    return []


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Block decks, band search and the sampled loop model")
    parser.parse_args(arguments)
    vdd = spice.corner_vdd()
    folder = spice.work_dir()
    includes = spice.signoff_includes()
    corner = os.environ.get("SIGNOFF_CORNER")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not corner or temp is None:
        raise BenchError("SIGNOFF_CORNER and SIGNOFF_TEMP must be set")
    temp = float(temp)

    started = time.monotonic()
    params, results, problems = model_part(folder, includes, vdd, corner, temp, spice.bench_jobs())
    problems += jitter_part(folder, includes, params, results, corner)
    print(f"model bench wall {time.monotonic() - started:.0f} s")
    for problem in problems:
        print(f"model bench: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        status = main()
    except (BenchError, spice.SpiceError, loop_params.ParamsError, search.SearchError, lock.LockError,
            linear.LinearError, measure.MeasureError, isf.IsfError, noise_decks.NoiseDeckError,
            jitter.JitterError, phase_noise.PhaseNoiseError, bias_chain.BiasError,
            ring_netlist.RingNetlistError, edge_noise.EdgeNoiseError, wander.WanderError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        status = 1
    spice.print_processor_minutes()
    sys.exit(status)
