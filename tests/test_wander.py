"""Dead-zone wander tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from model import linear, wander
from model import phase_noise as pn
from model.loop import SampledLoop
from model.params import load
from test_model_cases import params

TT = Path(__file__).parent / "cases" / "model_params_tt.json"
SHORT = dict(cycles=2 ** 16, settle=2 ** 12, segment=2 ** 15)
FREQUENCY = pn.offsets()
QUIET = np.zeros(FREQUENCY.size)


def tt_point(dead_zone_s=None):
    """The tt set's N = 8 lock point, band 12 at code 10 as the model's band search picks it."""
    loaded = load(TT)
    if dead_zone_s is not None:
        loaded.dead_zone_s = dead_zone_s
    return loaded, 12, 2, 8, SampledLoop(loaded).curves[12].solve(800e6)


def test_synthesised_noise_follows_its_psd():
    print("synthesising flat and 1/f^2 phase noise")
    rng = np.random.default_rng(3)
    flat = wander.synthesise(FREQUENCY, np.full(FREQUENCY.size, 1e-14), 2 ** 17, 100e6, rng)
    assert np.var(flat) == pytest.approx(1e-14 * 50e6, rel=0.02)

    # Compare Welch and the integration with the closed form of a 1/f^2 phase noise
    psd = wander.ring_psd(FREQUENCY, -95.0)
    walk = wander.synthesise(FREQUENCY, psd, 2 ** 17, 100e6, rng)
    jitter, _, _ = wander.integrated(walk, 100e6, 800e6, 2 ** 16)
    expected = pn.integrated_jitter(FREQUENCY, psd, 800e6)
    print(f"1/f^2 noise gives {jitter * 1e12:.2f} ps against {expected * 1e12:.2f} ps")
    assert jitter == pytest.approx(expected, rel=0.05)


def test_extension_holds_the_low_end_and_continues_the_high_end():
    print("checking the PSD past both ends of its grid")
    psd = wander.ring_psd(FREQUENCY, -95.0)
    value = wander.extended(np.array([1e3, 1e6, 1e8]), FREQUENCY, psd)
    assert value[0] == pytest.approx(psd[0], rel=1e-6)
    assert value[0] < wander.ring_psd([1e3], -95.0)[0] / 10
    assert value[1] == pytest.approx(wander.ring_psd([1e6], -95.0)[0], rel=1e-6)
    assert value[2] == pytest.approx(wander.ring_psd([1e8], -95.0)[0], rel=1e-6)


@pytest.mark.parametrize("case", ["tt set, 10 ps dead zone", "tt set, no dead zone", "synthetic, no bleed"])
def test_noiseless_run_holds_the_lock_point(case):
    print(f"running without noise: {case}")
    if case.startswith("synthetic"):
        loaded = params(dead_zone_s=10e-12)
        point = (loaded, 6, 1, 8, SampledLoop(loaded).curves[6].solve(800e6))
    else:
        point = tt_point(10e-12 if "10 ps" in case else 0.0)
    value = wander.run(*point, FREQUENCY, QUIET, QUIET, **SHORT)
    for result in (value.dead_zone_run, value.zero_run):
        assert np.ptp(result.advance_s) < 1e-18
        assert np.ptp(result.errors_s) < 1e-18
        assert result.jitter_s < 1e-18
    assert value.wander_s < 1e-18

    # A bleed holds the error just outside the dead zone
    expected = value.dead_zone_s / 2 if point[0].fine_bleed_a else 0.0
    assert abs(value.dead_zone_run.errors_s[0]) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("source", ["reference", "oscillator"])
def test_zero_dead_zone_gives_the_linear_jitter(source):
    point = tt_point(0.0)
    if source == "reference":
        free, side = QUIET, np.full(FREQUENCY.size, float(pn.from_dbc_per_hz(-120.0)))
    else:
        free, side = wander.ring_psd(FREQUENCY, -95.0), QUIET
    value = wander.run(*point, FREQUENCY, free, side, **SHORT)
    print(f"{source} noise: sampled {value.jitter_zero_s * 1e12:.3f} ps, linear {value.linear_s * 1e12:.3f} ps")
    assert value.jitter_zero_s == pytest.approx(value.linear_s, rel=0.05)
    assert value.jitter_dead_zone_s == value.jitter_zero_s
    assert value.wander_s == 0.0


@pytest.mark.parametrize("first_error", [-40e-12, 40e-12])
def test_fine_lock_follows_the_sampled_loop(first_error):
    # SampledLoop can't move a reference edge into the past, so the steps only delay it
    print(f"comparing 300 cycles from {first_error * 1e12:+.0f} ps with SampledLoop")
    loaded, band, code, divide, vctrl = tt_point(10e-12)
    fast = wander.FineLock(loaded, band, code, divide, vctrl)
    loop = SampledLoop(loaded)
    loop.set_controls(band, divide, code, True, True, False, 1)
    loop.start(fast.lock_vctrl_v, True, first_error)
    steps = np.concatenate([[0.0], np.random.default_rng(1).uniform(0, 6e-12, 299)])
    slow = []
    for step in steps:
        loop.phase_step(step)
        slow.append(loop.step().phase_error_s)
    _, errors = fast.run(np.cumsum(steps), np.zeros(steps.size), start=(0.0, 0.0, first_error))
    assert np.std(errors) > 5e-12
    assert np.max(np.abs(np.array(slow) - errors)) < 0.05e-12


def test_larger_dead_zone_wanders_more():
    loaded, band, code, divide, vctrl = tt_point()
    free = wander.ring_psd(FREQUENCY, -95.0)
    wanders = []
    for zone in (5e-12, 20e-12):
        value = wander.run(loaded, band, code, divide, vctrl, FREQUENCY, free, QUIET, zone, **SHORT)
        print(f"{zone * 1e12:.0f} ps dead zone: wander {value.wander_s * 1e12:.2f} ps")
        wanders.append(value.wander_s)
    assert 0.5e-12 < wanders[0] < wanders[1] / 2

    # The fixed seed repeats a run exactly
    again = wander.run(loaded, band, code, divide, vctrl, FREQUENCY, free, QUIET, 20e-12, **SHORT)
    assert again.wander_s == wanders[1]


def test_reversed_pump_leaves_fine_mode():
    fast = wander.FineLock(*tt_point(0.0))
    fast.up_a, fast.dn_a = -fast.up_a, -fast.dn_a
    with pytest.raises(wander.WanderError, match="leave fine mode"):
        fast.run(np.zeros(2000), np.zeros(2000), start=(0.0, 0.0, 1e-12))


def test_split_recovers_the_free_psds():
    loaded, band, code, divide, vctrl = tt_point()
    fast = wander.FineLock(loaded, band, code, divide, vctrl)
    loop = linear.sampled_loop((fast.up_a + fast.dn_a) / 2, fast.kvco, divide, loaded.r1_ohm, loaded.c1_f,
                               loaded.c2_f, loaded.fref_hz)
    low_pass, high_pass = pn.loop_shapes(loop, FREQUENCY)
    ring = wander.ring_psd(FREQUENCY, -95.0)
    pump = np.full(FREQUENCY.size, 1e-15)
    free, side = wander.split({"ring": ring * high_pass, "bias": ring * high_pass, "pump": pump * low_pass},
                              loop, FREQUENCY)
    assert free == pytest.approx(2 * ring, rel=1e-9)
    assert side == pytest.approx(pump, rel=1e-9)
    with pytest.raises(wander.WanderError):
        wander.split({"ring": ring}, loop, FREQUENCY)


def garbled(change):
    loaded, band, code, divide, vctrl = tt_point()
    arguments = dict(params=loaded, band=band, code=code, divide=divide, vctrl_v=vctrl, frequency=FREQUENCY,
                     free_psd=wander.ring_psd(FREQUENCY, -95.0), reference_psd=QUIET, **SHORT)
    arguments.update(change(arguments))
    return arguments


@pytest.mark.parametrize("change", [
    lambda a: dict(free_psd=None),
    lambda a: dict(reference_psd=None),
    lambda a: dict(frequency=None),
    lambda a: dict(free_psd=a["free_psd"][:-1]),
    lambda a: dict(free_psd=np.where(FREQUENCY > 1e6, np.nan, a["free_psd"])),
    lambda a: dict(reference_psd=np.full(FREQUENCY.size, -1e-15)),
    lambda a: dict(reference_psd=["quiet"] * FREQUENCY.size),
    lambda a: dict(frequency=FREQUENCY[::-1]),
    lambda a: dict(frequency=FREQUENCY[10:], free_psd=a["free_psd"][10:], reference_psd=QUIET[10:]),
    lambda a: dict(band=3),
    lambda a: dict(divide=5),
    lambda a: dict(code=4),
    lambda a: dict(code=True),
    lambda a: dict(vctrl_v=a["vctrl_v"] + 0.1),
    lambda a: dict(vctrl_v=math.nan),
    lambda a: dict(dead_zone_s=-1e-12),
    lambda a: dict(cycles=20000, segment=2 ** 14),
    lambda a: dict(segment=2 ** 13),
    lambda a: dict(segment=2 ** 17),
    lambda a: dict(seed=1.5),
    lambda a: dict(seed=None),
])
def test_missing_or_inconsistent_inputs_fail(change):
    with pytest.raises(wander.WanderError):
        wander.run(**garbled(change))


def test_slow_reference_fails():
    loaded, band, code, divide, vctrl = tt_point()
    loaded.fref_hz = 80e6
    loaded.bands = {12: (loaded.bands[12][0], loaded.bands[12][1] * 0.8)}
    loaded.tuned_bands = [12]
    with pytest.raises(wander.WanderError, match="samples only up to"):
        wander.run(loaded, band, code, divide, vctrl, FREQUENCY, QUIET, QUIET, **SHORT)
