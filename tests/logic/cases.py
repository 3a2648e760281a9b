"""Cases of the closed-loop logic testbench"""

import math

import loopsets
import reference
from edges import div_sel_of
from harness import (ACQUIRE, FAILED, GAIN, LOCKED, PUMP_STATES, REACQUIRE, SEARCH, SETTLE,
                     STATE_NAMES, Bench, case)
from model.loop import SampledLoop
from model.search import GAP_CYCLES, WINDOW_CYCLES, band_search, loop_counter

CONTROL, BAND, STATUS, GAIN_REGISTER, RESULT = range(5)
WINDOW = GAP_CYCLES + WINDOW_CYCLES
SETTLE_CYCLES = 2000
SEARCH_LIMIT = SETTLE_CYCLES + reference.MAX_WINDOWS * WINDOW + 50
LOCK_LIMIT = 1000
HOLD = 600
REACQUIRE_LIMIT = 1000
STATIC_ERROR_S = 200e-12

# The logic's windows open at another fb4 phase than the model's, so each of the two gain
# counts can differ by one edge and their difference by two.
GAIN_SLACK = 2


def control_word(divide, en_c=1, en_f=1, band_override=0, code_override=0, restart=0, acq4=0):
    return (div_sel_of(divide) | en_c << 2 | en_f << 3 | band_override << 4
            | code_override << 5 | restart << 6 | acq4 << 7)


def expected_search(params, divide):
    """The model's own band search on a fresh loop."""
    return band_search(loop_counter(SampledLoop(params)), divide)


def typical():
    """The recorded typical set's blocks with the development set's sixteen bands, whose
    Kvco/f is 0.33 /V at half of VDD and whose steps are 7%.

    The cases of the sequencer's own behaviour run on it, so that they do not hang on
    whether the recorded oscillator gain lies inside the pump code's range, and so that
    every band is there, where a recorded set carries only the bands its searches asked
    for. The lock cases judge the recorded sets unchanged."""
    return loopsets.with_bands(loopsets.corner("tt"), loopsets.development().bands, "the development bands")


def names(states):
    return " ".join(STATE_NAMES[state] for state in states)


async def search(bench, checks, params, divide, label):
    """Run to the end of the search and compare it with the model's search, whose windows
    may each count one edge more or fewer than the logic's."""
    start = bench.cycle_index
    taken = await bench.run_until(lambda b: b.state in (ACQUIRE, FAILED), SEARCH_LIMIT)
    checks.check(taken is not None, f"{label}: search ended within {SEARCH_LIMIT} cycles")
    counts = reference.window_counts(params)
    expected = band_search(lambda band, psel: counts[(band, psel)], divide)
    possible = reference.outcomes(counts, divide)
    plans = reference.plans(counts, divide)
    bench.dut._log.info("%s: model search %s", label, expected)
    bench.dut._log.info("%s: outcomes within one edge a window %s", label, sorted(possible, key=str))
    bench.dut._log.info("%s: window plans within one edge a window %s", label, sorted(plans))
    if taken is None:
        return expected

    # Read the gain and the result, then the status once the registered outputs have followed the state
    gain = await bench.read(GAIN_REGISTER)
    result = await bench.read(RESULT)
    await bench.cycle()
    band, failed, code = bench.band, bench.cal_fail, bench.outputs["cp_code"]
    if not failed:
        checks.check(result == band | code << 4,
                     f"{label}: result register {result} holds band {band} and code {code}")
    else:
        checks.check(result is not None and result & 15 == band,
                     f"{label}: result register {result} holds band {band} after cal_fail")
    checks.check((band, failed) in {(item[0], item[1]) for item in possible},
                 f"{label}: band {band} and cal_fail {int(failed)}, model search band {expected.band} "
                 f"and cal_fail {int(expected.cal_fail)}")
    gains = {min(255, max(0, item[3])) for item in possible if item[0] == band}
    checks.check(gain in gains, f"{label}: gain register {gain}, model search {sorted(gains)}")
    if not failed and gain is not None:
        checks.check(code == reference.code_for(gain, divide),
                     f"{label}: cp_code {code} for a gain count of {gain}, "
                     f"model {reference.code_for(gain, divide)}")
    seen = bench.states_since(start)
    checks.check(SEARCH in seen or GAIN in seen, f"{label}: states {names(seen)}")

    # Time the wait and the windows from the state changes
    entered = {state: cycle for cycle, state in bench.transitions if cycle >= start}
    ended = max(entered.get(ACQUIRE, -1), entered.get(FAILED, -1))
    if SETTLE in entered and SEARCH in entered:
        checks.check(entered[SEARCH] - entered[SETTLE] == SETTLE_CYCLES,
                     f"{label}: wait of {entered[SEARCH] - entered[SETTLE]} cycles before the search")
    if SEARCH in entered and GAIN in entered:
        windows = (entered[GAIN] - entered[SEARCH]) / WINDOW
        gain_windows = (ended - entered[GAIN]) / WINDOW
        checks.check((band, failed, windows, gain_windows) in plans,
                     f"{label}: {windows:g} search and {gain_windows:g} gain windows of {WINDOW} cycles "
                     f"ending on band {band}, model plans {sorted(plans)}")
    return expected


async def hold_lock(bench, checks, divide, label, cycles=HOLD, acq4=None):
    """Run in lock and check that it holds at N times the reference."""
    drops = 0
    for _ in range(cycles):
        await bench.cycle()
        drops += not bench.lock
    checks.check(drops == 0, f"{label}: lock held for {cycles} cycles ({drops} cycles without)")
    result = bench.last
    target = divide * bench.loop.p.fref_hz
    checks.check(abs(result.fvco_hz / target - 1) < 1e-3,
                 f"{label}: fvco {result.fvco_hz / 1e6:.3f} MHz for {target / 1e6:.0f} MHz")
    checks.check(math.isfinite(result.phase_error_s) and abs(result.phase_error_s) <= STATIC_ERROR_S,
                 f"{label}: phase error {result.phase_error_s * 1e12:.1f} ps in lock")
    checks.check(bench.outputs["div_sel"] == div_sel_of(divide) and bench.outputs["preset"] == 0
                 and bench.outputs["en_c"] == 1 and bench.outputs["en_f"] == 1,
                 f"{label}: controls in lock {bench.outputs}")
    if acq4 is not None:
        checks.check(bench.outputs["acq4"] == acq4 and bench.acq4_pumping == {acq4},
                     f"{label}: acq4 {acq4} through the acquisition and lock ({sorted(bench.acq4_pumping)})")


async def search_and_lock(bench, checks, params, divide, label, acq4=None):
    expected = await search(bench, checks, params, divide, label)
    if bench.state != ACQUIRE:
        checks.check(False, f"{label}: acquisition started (state {STATE_NAMES[bench.state]})")
        return expected
    taken = await bench.run_until(lambda b: b.lock, LOCK_LIMIT)
    checks.check(taken is not None, f"{label}: lock within {LOCK_LIMIT} cycles of the search ({taken})")
    if taken is not None:
        result = bench.last
        error = result.fvco_hz / (divide * bench.loop.p.fref_hz) - 1
        checks.check(result.lc and abs(error) < 0.01,
                     f"{label}: loop in fine mode and within 1% of N times the reference when lock rose "
                     f"(lc {int(result.lc)}, {error * 100:+.3f}%)")
        await hold_lock(bench, checks, divide, label, acq4=acq4)
    return expected


async def start(dut, checks, params, divide=8, acq4=0):
    bench = Bench(dut, params, checks)
    dut._log.info("parameters: corner %s, run %s", params.corner, params.run)
    await bench.reset()
    if divide != 8 or acq4:
        await bench.write(CONTROL, control_word(divide, acq4=acq4))
    return bench


async def lock_case(dut, checks, corner, divide, acq4=0):
    params = loopsets.corner(corner)
    bench = await start(dut, checks, params, divide, acq4)
    label = f"{corner} N={divide}{' acq4' if acq4 else ''}"
    await search_and_lock(bench, checks, params, divide, label, acq4=acq4)
    bench.finish()


# Lock at every divide ratio and corner

@case
async def lock_tt_6(dut, checks):
    await lock_case(dut, checks, "tt", 6)


@case
async def lock_tt_7(dut, checks):
    await lock_case(dut, checks, "tt", 7)


@case
async def lock_tt_8(dut, checks):
    await lock_case(dut, checks, "tt", 8)


@case
async def lock_ss_6(dut, checks):
    await lock_case(dut, checks, "ss", 6)


@case
async def lock_ss_7(dut, checks):
    await lock_case(dut, checks, "ss", 7)


@case
async def lock_ss_8(dut, checks):
    await lock_case(dut, checks, "ss", 8)


@case
async def lock_ff_6(dut, checks):
    await lock_case(dut, checks, "ff", 6)


@case
async def lock_ff_7(dut, checks):
    await lock_case(dut, checks, "ff", 7)


@case
async def lock_ff_8(dut, checks):
    await lock_case(dut, checks, "ff", 8)


# Lock with the divided acquisition at every corner

@case
async def lock_acq4_tt_8(dut, checks):
    await lock_case(dut, checks, "tt", 8, acq4=1)


@case
async def lock_acq4_ss_7(dut, checks):
    await lock_case(dut, checks, "ss", 7, acq4=1)


@case
async def lock_acq4_ff_6(dut, checks):
    await lock_case(dut, checks, "ff", 6, acq4=1)


# Edge bands

@case
async def edge_band_top(dut, checks):
    """Every band of the typical set is scaled so that band 14 at 2/3 of VDD runs 2% below
    800 MHz. Only band 15 then holds 800 MHz between 1/3 and 2/3 of VDD."""
    base = typical()
    factor = 0.98 * 800e6 / loopsets.frequency(base, 14, 2 * base.vdd / 3)
    params = loopsets.scaled(base, factor)
    low, high = (loopsets.frequency(params, 15, level * params.vdd) for level in (1 / 3, 2 / 3))
    checks.check(low < 800e6 < high, f"top band: band 15 spans {low / 1e6:.0f} to {high / 1e6:.0f} MHz")
    bench = await start(dut, checks, params, 8)
    await search_and_lock(bench, checks, params, 8, "top band")
    checks.check(bench.band == 15, f"top band: band {bench.band} chosen")
    bench.finish()


@case
async def edge_band_bottom(dut, checks):
    """Every band of the typical set is scaled so that band 1 at 1/3 of VDD runs 2% above
    600 MHz. Only band 0 then holds 600 MHz between 1/3 and 2/3 of VDD."""
    base = typical()
    factor = 1.02 * 600e6 / loopsets.frequency(base, 1, base.vdd / 3)
    params = loopsets.scaled(base, factor)
    low, high = (loopsets.frequency(params, 0, level * params.vdd) for level in (1 / 3, 2 / 3))
    checks.check(low < 600e6 < high, f"bottom band: band 0 spans {low / 1e6:.0f} to {high / 1e6:.0f} MHz")
    bench = await start(dut, checks, params, 6)
    await search_and_lock(bench, checks, params, 6, "bottom band")
    checks.check(bench.band == 0, f"bottom band: band {bench.band} chosen")
    bench.finish()


# Nearer and neighbour band

def placed(nearer_factor, upper_factor, slope_factor, band=9, divide=7):
    """The typical set scaled so that band's frequency at half of VDD is nearer_factor times
    the target, with the band above it scaled apart by upper_factor and the band's own slope
    by slope_factor."""
    base = typical()
    target = divide * base.fref_hz
    params = loopsets.scaled(base, nearer_factor * target / loopsets.frequency(base, band, base.vdd / 2))
    params = loopsets.band_scaled(params, band + 1, upper_factor)
    return loopsets.band_flattened(params, band, slope_factor)


def spans(params, band):
    return tuple(loopsets.frequency(params, band, level * params.vdd) for level in (1 / 3, 1 / 2, 2 / 3))


@case
async def nearer_band_either(dut, checks):
    """The typical set scaled so that 700 MHz lies at the geometric middle of bands 9 and 10
    at half of VDD, which count about 108.3 and 115.9 edges against 112. A window that counts
    one edge more or fewer flips the nearer band, both bands hold the target between 1/3
    and 2/3 of VDD, and the loop must lock in either."""
    base = typical()
    middle = (loopsets.frequency(base, 9, base.vdd / 2) * loopsets.frequency(base, 10, base.vdd / 2)) ** 0.5
    params = loopsets.scaled(base, 700e6 / middle)
    lower, upper = spans(params, 9), spans(params, 10)
    checks.check(lower[0] < 700e6 < lower[2] and upper[0] < 700e6 < upper[2],
                 f"nearer band: band 9 spans {lower[0] / 1e6:.1f} to {lower[2] / 1e6:.1f} MHz and band 10 "
                 f"{upper[0] / 1e6:.1f} to {upper[2] / 1e6:.1f} MHz")
    possible = {item[0] for item in reference.outcomes(reference.window_counts(params), 7)}
    checks.check(possible == {9, 10}, f"nearer band: one edge a window can end on band 9 or 10 ({sorted(possible)})")
    bench = await start(dut, checks, params, 7)
    await search_and_lock(bench, checks, params, 7, "nearer band")
    checks.check(bench.band in (9, 10), f"nearer band: band {bench.band} chosen")
    bench.finish()


@case
async def neighbour_band_either(dut, checks):
    """Band 9 of the typical set is nearer 700 MHz at half of VDD (9.3% under it, band 10 10%
    over it) but tops out 0.4 edges under it at 2/3 of VDD, and band 10 holds it at 1/3 of
    VDD. Depending on the window phase the search keeps band 9 or moves on to band 10, and
    it must lock either way."""
    params = placed(0.9067, 1.1338, 1.0)
    lower, upper = spans(params, 9), spans(params, 10)
    checks.check(697e6 < lower[2] < 700e6 and upper[0] < 700e6 < upper[2],
                 f"neighbour band: band 9 tops out at {lower[2] / 1e6:.1f} MHz, band 10 spans "
                 f"{upper[0] / 1e6:.1f} to {upper[2] / 1e6:.1f} MHz")
    bench = await start(dut, checks, params, 7)
    await search_and_lock(bench, checks, params, 7, "neighbour band")
    checks.check(bench.band in (9, 10), f"neighbour band: band {bench.band} chosen")
    bench.finish()


@case
async def neighbour_band_taken(dut, checks):
    """Band 9 of the typical set, with its slope cut to 0.6 times, is nearer 700 MHz at half of
    VDD (7% under it, band 10 9% over it) but counts under 112 at 2/3 of VDD in every window
    phase, so the search must count band 10 and lock on it."""
    params = placed(0.930, 1.0955, 0.6)
    lower, upper = spans(params, 9), spans(params, 10)
    checks.check(lower[2] < 695e6 and upper[0] < 700e6 < upper[2],
                 f"neighbour taken: band 9 tops out at {lower[2] / 1e6:.1f} MHz, band 10 spans "
                 f"{upper[0] / 1e6:.1f} to {upper[2] / 1e6:.1f} MHz")
    bench = await start(dut, checks, params, 7)
    await search_and_lock(bench, checks, params, 7, "neighbour taken")
    checks.check(bench.band == 10, f"neighbour taken: band {bench.band} chosen")
    gain_windows = [cycle for cycle, state in bench.transitions if state in (GAIN, ACQUIRE)]
    checks.check(len(gain_windows) >= 2 and gain_windows[1] - gain_windows[0] == 4 * WINDOW,
                 f"neighbour taken: four gain windows ({gain_windows[:2]})")
    bench.finish()


# Calibration failures

@case
async def cal_fail_between_bands(dut, checks):
    """The typical set with every band's slope about half of VDD quartered and every band scaled
    so that 800 MHz lies midway between band 9 at 2/3 and band 10 at 1/3 of VDD. Neither band
    holds the target, so the search must count the neighbour and then fail."""
    flat = loopsets.flattened(typical(), 0.25)
    top = loopsets.frequency(flat, 9, 2 * flat.vdd / 3)
    bottom = loopsets.frequency(flat, 10, flat.vdd / 3)
    params = loopsets.scaled(flat, 2 * 800e6 / (top + bottom))
    top, bottom = loopsets.frequency(params, 9, 2 * params.vdd / 3), loopsets.frequency(params, 10, params.vdd / 3)
    checks.check(top < 800e6 < bottom,
                 f"between bands: band 9 tops out at {top / 1e6:.1f} MHz, band 10 starts at {bottom / 1e6:.1f} MHz")
    bench = await start(dut, checks, params, 8)
    expected = await search(bench, checks, params, 8, "between bands")
    checks.check(expected.cal_fail and not math.isfinite(expected.scale) and len(expected.counts) == 10,
                 f"between bands: the model's search fails on the range after {len(expected.counts)} windows")
    checks.check(bench.state == FAILED and bench.cal_fail and not bench.lock and bench.band in (9, 10),
                 f"between bands: cal_fail raised on band {bench.band} (state {STATE_NAMES[bench.state]})")
    await bench.run(1500)
    checks.check(bench.state == FAILED and not bench.lock, "between bands: lock stays low")
    bench.finish()


@case
async def cal_fail_out_of_range(dut, checks):
    """Every band of the typical set is scaled so that band 15 at 2/3 of VDD runs at 90% of
    800 MHz, so no band holds the target. Band 15 has no neighbour above it, so the search
    fails after its gain windows. After the failure the loop is given the typical set
    unscaled and a restart must then lock."""
    base = typical()
    factor = 0.9 * 800e6 / loopsets.frequency(base, 15, 2 * base.vdd / 3)
    params = loopsets.scaled(base, factor)
    bench = await start(dut, checks, params, 8)
    expected = await search(bench, checks, params, 8, "out of range")
    checks.check(expected.cal_fail, "out of range: the model's search fails too")
    checks.check(bench.state == FAILED and bench.cal_fail and not bench.lock,
                 f"out of range: cal_fail raised (state {STATE_NAMES[bench.state]})")

    # Wait, then restart on the unscaled set
    failed_at = bench.cycle_index
    await bench.run(3000)
    checks.check(bench.states_since(failed_at + 1) == [] and bench.cal_fail and not bench.lock,
                 f"out of range: waited in FAILED for 3000 cycles ({names(bench.states_since(failed_at + 1))})")
    bench.loop = SampledLoop(base)
    bench.phase = bench.loop.fb4_phase
    await bench.write(CONTROL, control_word(8, restart=1))
    control = await bench.read(CONTROL)
    checks.check(control == control_word(8), f"out of range: restart bit clears itself ({control})")
    await search_and_lock(bench, checks, base, 8, "after restart")
    bench.finish()


@case
async def cal_fail_gain(dut, checks):
    """The typical set with every band's slope about half of VDD made 2.5 times steeper,
    so that the wanted pump scale falls under 0.75/1.15 with the target inside the range."""
    params = loopsets.flattened(typical(), 2.5)
    bench = await start(dut, checks, params, 8)
    expected = await search(bench, checks, params, 8, "steep gain")
    checks.check(expected.cal_fail and math.isfinite(expected.scale),
                 f"steep gain: the model's search fails on the scale ({expected.scale:.3f})")
    checks.check(bench.state == FAILED and bench.cal_fail,
                 f"steep gain: cal_fail raised (state {STATE_NAMES[bench.state]})")
    await bench.run(1500)
    checks.check(bench.state == FAILED and not bench.lock, "steep gain: lock stays low")
    bench.finish()


# Disturbances in lock

@case
async def phase_jump(dut, checks):
    """The reference moves 200 ns late in 25 steps of 8 ns, one a cycle. A jump of many
    periods can only reach logic clocked by the reference as stretched cycles."""
    params = typical()
    bench = await start(dut, checks, params, 8)
    await search_and_lock(bench, checks, params, 8, "before the jump")
    band, code = bench.band, bench.outputs["cp_code"]

    bench.jump(8e-9, 25)
    jumped = bench.cycle_index
    dropped = await bench.run_until(lambda b: not b.lock, 600)
    checks.check(dropped is not None, f"phase jump: lock dropped ({dropped} cycles after the jump)")
    returned = await bench.run_until(lambda b: b.lock, REACQUIRE_LIMIT)
    checks.check(returned is not None, f"phase jump: lock returned within {REACQUIRE_LIMIT} cycles ({returned})")
    seen = bench.states_since(jumped)
    checks.check(not set(seen) & {SETTLE, SEARCH, GAIN}, f"phase jump: no new search ({names(seen)})")
    checks.check(REACQUIRE in seen, f"phase jump: re-acquired without a search ({names(seen)})")
    checks.check(bench.band == band and bench.outputs["cp_code"] == code,
                 f"phase jump: band {bench.band} and code {bench.outputs['cp_code']} kept")
    if returned is not None:
        await hold_lock(bench, checks, 8, "after the jump")
    bench.finish()


@case
async def acq4_phase_jump(dut, checks):
    """The loop acquires with acq4 and loses lock to the 200 ns reference jump. acq4 is cleared
    in lock, which must leave the divided mode in use until the pumps stop, so that the loop
    re-acquires in it. A restart then runs the search again and acquires undivided."""
    params = typical()
    bench = await start(dut, checks, params, 8, acq4=1)
    await search_and_lock(bench, checks, params, 8, "acq4 before the jump", acq4=1)

    # Clear the bit in lock
    await bench.write(CONTROL, control_word(8))
    control = await bench.read(CONTROL)
    status = await bench.read(STATUS)
    checks.check(control == control_word(8) and status is not None and status >> 5 & 1 == 1
                 and bench.outputs["acq4"] == 1 and bench.lock,
                 f"acq4 cleared in lock: control {control}, status {status}, acq4 {bench.outputs['acq4']} held")

    # Jump, and re-acquire in the divided mode
    bench.jump(8e-9, 25)
    jumped = bench.cycle_index
    dropped = await bench.run_until(lambda b: not b.lock, 600)
    checks.check(dropped is not None, f"acq4 jump: lock dropped ({dropped} cycles after the jump)")
    returned = await bench.run_until(lambda b: b.lock, REACQUIRE_LIMIT)
    checks.check(returned is not None, f"acq4 jump: lock returned within {REACQUIRE_LIMIT} cycles ({returned})")
    seen = bench.states_since(jumped)
    checks.check(REACQUIRE in seen and not set(seen) & {SETTLE, SEARCH, GAIN},
                 f"acq4 jump: re-acquired without a search ({names(seen)})")
    if returned is not None:
        await hold_lock(bench, checks, 8, "acq4 after the jump", acq4=1)

    # Restart, which takes the cleared bit
    await bench.write(CONTROL, control_word(8, restart=1))
    await search_and_lock(bench, checks, params, 8, "undivided after the restart", acq4=0)
    status = await bench.read(STATUS)
    checks.check(status is not None and status >> 5 & 1 == 0, f"status shows acq4 low after the restart ({status})")
    bench.finish()


@case
async def divide_change(dut, checks):
    """N goes from 8 to 7 in lock, which must run a whole new search and lock again."""
    params = typical()
    bench = await start(dut, checks, params, 8)
    await search_and_lock(bench, checks, params, 8, "N=8")

    changed = bench.cycle_index
    await bench.write(CONTROL, control_word(7))
    await search_and_lock(bench, checks, params, 7, "N=7")
    seen = bench.states_since(changed)
    checks.check(seen[:4] == [SETTLE, SEARCH, GAIN, ACQUIRE],
                 f"N 8 to 7: full search after the change ({names(seen)})")
    bench.finish()


# Registers

@case
async def registers(dut, checks):
    """Reset values, read-only and unused addresses, self-clearing restart, and both overrides."""
    params = typical()
    bench = await start(dut, checks, params, 8)

    # Read reset values
    values = [await bench.read(address) for address in range(8)]
    checks.check(values[CONTROL] == 0x0E, f"control resets to 0x0e ({values[CONTROL]})")
    checks.check(values[BAND] == 0, f"band register resets to 0 ({values[BAND]})")
    checks.check(values[STATUS] == SETTLE << 2, f"status after reset reads SETTLE ({values[STATUS]})")
    checks.check(values[GAIN_REGISTER] == 0, f"gain resets to 0 ({values[GAIN_REGISTER]})")
    checks.check(values[RESULT] == 0x10, f"result resets to band 0 and code 01 ({values[RESULT]})")
    checks.check(values[5:] == [0, 0, 0], f"addresses 5 to 7 read 0 ({values[5:]})")

    # Write and read back
    await bench.write(BAND, 0xFF)
    checks.check(await bench.read(BAND) == 0x3F, "band register keeps bits 5:0")
    await bench.write(BAND, 0x2A)
    checks.check(await bench.read(BAND) == 0x2A, "band register reads back 0x2a")
    await bench.write(STATUS, 0xFF)
    await bench.write(GAIN_REGISTER, 0xFF)
    await bench.write(RESULT, 0xFF)
    checks.check(await bench.read(GAIN_REGISTER) == 0, "gain register ignores writes")
    checks.check(await bench.read(RESULT) == 0x10, "result register ignores writes")
    status = await bench.read(STATUS)
    checks.check(status == SETTLE << 2, f"status ignores writes ({status})")
    await bench.write(CONTROL, control_word(8, en_c=0, en_f=1))
    checks.check(await bench.read(CONTROL) == control_word(8, en_c=0), "control reads back en_c low")
    await bench.write(CONTROL, control_word(8, acq4=1))
    control = await bench.read(CONTROL)
    await bench.run(2)
    checks.check(control == control_word(8, acq4=1) and bench.outputs["acq4"] == 1,
                 f"control reads back acq4, and acq4 follows it with the pumps off ({control}, {bench.outputs['acq4']})")
    checks.check(bench.state == SETTLE, "a write with the same div_sel does not restart")
    await bench.write(CONTROL, control_word(8))

    # Search with both overrides
    expected = expected_search(params, 8)
    code = (expected.code + 1) % 4 if expected.code is not None else 2
    await bench.write(BAND, expected.band | code << 4)
    restarted = bench.cycle_index
    await bench.write(CONTROL, control_word(8, band_override=1, code_override=1, restart=1))
    taken = await bench.run_until(lambda b: b.state in (ACQUIRE, FAILED), SEARCH_LIMIT)
    seen = bench.states_since(restarted)
    checks.check(taken is not None and SEARCH not in seen and GAIN in seen,
                 f"band override skips the search and keeps the gain windows ({names(seen)})")
    checks.check(bench.band == expected.band, f"override band {expected.band} is used ({bench.band})")
    await bench.run(2)
    checks.check(bench.outputs["cp_code"] == code, f"override code {code} is used ({bench.outputs['cp_code']})")
    gain = await bench.read(GAIN_REGISTER)
    checks.check(gain is not None and abs(gain - expected.gain) <= GAIN_SLACK,
                 f"gain register {gain} after the override search, model {expected.gain}")

    # Pump enables follow the control register in lock
    if bench.state == ACQUIRE:
        taken = await bench.run_until(lambda b: b.lock, LOCK_LIMIT)
        checks.check(taken is not None, f"lock with both overrides ({taken})")
        await bench.write(CONTROL, control_word(8, en_c=0, band_override=1, code_override=1))
        await bench.run(2)
        checks.check(bench.outputs["en_c"] == 0 and bench.outputs["en_f"] == 1
                     and bench.state in PUMP_STATES, f"en_c low in lock ({bench.outputs})")
        await bench.write(CONTROL, control_word(8, band_override=1, code_override=1))
        await bench.run(2)
        checks.check(bench.outputs["en_c"] == 1, "en_c high again")
    else:
        checks.check(False, f"acquisition after the override search (state {STATE_NAMES[bench.state]})")
    checks.check(bench.state in (ACQUIRE, LOCKED, REACQUIRE), f"no restart from enable writes ({names(bench.states_since(restarted))})")
    bench.finish()
