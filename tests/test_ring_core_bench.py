"""Ring core bench tests"""

import math

import numpy as np
import pytest

from sukvane import spice, vco_curve
from sukvane.benches import ring_core
from sukvane.measure import MeasureError

MHZ = 1e6


def curves(slow, fast, vctrl=0.9):
    return {0: (np.array([vctrl]), np.array([slow])), 15: (np.array([vctrl]), np.array([fast]))}


# band frequencies at the control point

def test_frequencies_are_read_at_the_control_point():
    print("checking bands 0 and 15 at 0.9 V")
    found = ring_core.band_frequencies(curves(455 * MHZ, 1007 * MHZ), 0.9)
    assert found == {0: 455 * MHZ, 15: 1007 * MHZ}


def test_missing_band_or_point_fails():
    print("checking a missing band and a missing control point")
    with pytest.raises(MeasureError):
        ring_core.band_frequencies({0: (np.array([0.9]), np.array([455 * MHZ]))}, 0.9)
    with pytest.raises(MeasureError):
        ring_core.band_frequencies(curves(455 * MHZ, 1007 * MHZ, vctrl=0.855), 0.9)


def test_frequency_that_is_not_positive_fails():
    print("checking a band that read zero or nan")
    with pytest.raises(MeasureError):
        ring_core.band_frequencies(curves(0.0, 1007 * MHZ), 0.9)
    with pytest.raises(MeasureError):
        ring_core.band_frequencies(curves(455 * MHZ, float("nan")), 0.9)


def test_band_faster_than_the_step_allows_fails():
    print("checking the steps a cycle")
    ring_core.band_frequencies(curves(455 * MHZ, 2000 * MHZ), 0.9, step=10e-12)
    with pytest.raises(MeasureError):
        ring_core.band_frequencies(curves(455 * MHZ, 2100 * MHZ), 0.9, step=10e-12)


# carried to the window's ends

def test_band_0_is_carried_down_and_band_15_up():
    print("checking both carries from 0.9 V")
    assert ring_core.window_end(600 * MHZ, 0.9, 0) == pytest.approx(600 * MHZ * math.exp(-0.088), rel=1e-9)
    assert ring_core.window_end(600 * MHZ, 0.9, 15) == pytest.approx(600 * MHZ * math.exp(0.088), rel=1e-9)
    assert ring_core.window_end(600 * MHZ, 0.9, 0) < 600 * MHZ < ring_core.window_end(600 * MHZ, 0.9, 15)


def test_carry_scales_with_frequency_and_distance():
    print("checking a doubled frequency and the supply's own mid-rail")
    assert ring_core.window_end(1200 * MHZ, 0.9, 0) == pytest.approx(2 * ring_core.window_end(600 * MHZ, 0.9, 0))
    assert ring_core.window_end(652.9 * MHZ, 0.945, 0) / MHZ == pytest.approx(592.0, abs=0.1)
    assert ring_core.window_end(767.1 * MHZ, 0.855, 15) / MHZ == pytest.approx(846.0, abs=0.1)


def test_carry_refuses_bad_inputs():
    print("checking a middle band, a point outside the window and a zero frequency")
    with pytest.raises(MeasureError):
        ring_core.window_end(600 * MHZ, 0.9, 7)
    with pytest.raises(MeasureError):
        ring_core.window_end(600 * MHZ, 1.4, 0)
    with pytest.raises(MeasureError):
        ring_core.window_end(0.0, 0.9, 15)


# netlists that the deck reads

def test_includes_read_the_blocks_around_the_ring(tmp_path, monkeypatch):
    print("checking the include lines")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{key}.spice"
        path.write_text("* stand-in\n")
        monkeypatch.setenv(key, str(path))
    text = ring_core.includes()
    for name in ("bias_gen", "vco_ctrl", "phase_buf"):
        assert f"circuits/{name}.spice" in text
    assert "ring_core.spice" not in text
    assert text.index("SIGNOFF_NETLIST") < text.index("bias_gen")


def test_includes_fail_without_netlist_or_block(tmp_path, monkeypatch):
    print("checking a missing netlist and a missing block")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SpiceError):
        ring_core.includes()
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{key}.spice"
        path.write_text("* stand-in\n")
        monkeypatch.setenv(key, str(path))
    with pytest.raises(spice.SpiceError):
        ring_core.includes(root=tmp_path)


def test_deck_takes_the_bench_step():
    print("checking the step of a one-point deck")
    deck = vco_curve.deck("* models", 1.8, 15, [0.9], "ring", step=ring_core.STEP)
    assert "tran 1e-11 2e-08 0 1e-11" in deck
    assert "vband0 bandsrc0 0 1.8" in deck and "vband3 bandsrc3 0 1.8" in deck
    assert "vtune tune 0 pwl(0 0.9)" in deck
