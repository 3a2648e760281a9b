"""Band change bench tests"""

import numpy as np
import pytest

from sukvane import spice
from sukvane.benches import band_change
from sukvane.measure import MeasureError


def two_rates(first, second, switch, count=400):
    """Rising edges at first Hz until switch seconds, then at second Hz."""
    early = np.arange(0, switch, 1 / first)
    late = early[-1] + np.arange(1, count) / second
    return np.concatenate([early, late])


@pytest.mark.parametrize("first, second", [(1.0e9, 0.8e9), (0.8e9, 1.0e9)])
def test_window_reads_the_rate_after_its_start(first, second):
    print(f"checking windows on edges at {first / 1e6:.0f} then {second / 1e6:.0f} MHz")
    edges = two_rates(first, second, 200e-9)
    assert band_change.window_frequency(edges, 0.0, 64) == pytest.approx(first, rel=1e-9)
    assert band_change.window_frequency(edges, 250e-9, 64) == pytest.approx(second, rel=1e-9)
    assert band_change.window_frequency(edges, 0.0, 64, last=True) == pytest.approx(second, rel=1e-9)


def test_window_fails_without_enough_edges():
    print("checking a window that runs past the last edge")
    edges = np.arange(100) * 1e-9
    with pytest.raises(MeasureError):
        band_change.window_frequency(edges, 50e-9, 64)
    with pytest.raises(MeasureError):
        band_change.window_frequency(edges[:50], 0.0, 64, last=True)


def test_window_fails_on_garbled_edges():
    print("checking edges that do not rise")
    with pytest.raises(MeasureError):
        band_change.window_frequency([0.0, 2e-9, 1e-9] + [3e-9 + n * 1e-9 for n in range(80)], 0.0, 64)
    with pytest.raises(MeasureError):
        band_change.window_frequency([0.0, float("nan")], 0.0, 1)


def test_gap_is_read_from_the_logic(tmp_path):
    print("checking the gap read from a logic source")
    source = tmp_path / "logic.sv"
    source.write_text("    localparam int WINDOW_CYCLES = 512;\n    localparam int GAP_CYCLES       = 352;\n")
    assert band_change.gap_cycles(source) == 352


@pytest.mark.parametrize("text", ["", "localparam int GAP_CYCLES = 16;\nlocalparam int GAP_CYCLES = 32;\n",
                                  "localparam int GAP_CYCLES = sixteen;\n"])
def test_gap_fails_unless_set_once(tmp_path, text):
    print("checking a logic source without a single gap")
    source = tmp_path / "logic.sv"
    source.write_text(text)
    with pytest.raises(spice.SpiceError):
        band_change.gap_cycles(source)


def test_gap_fails_without_the_logic(tmp_path):
    with pytest.raises(spice.SpiceError):
        band_change.gap_cycles(tmp_path / "none.sv")


def test_deck_steps_every_bit_at_the_change():
    print("checking the deck of the change from band 0 to band 15")
    deck = band_change.deck("* models", 1.8, "change", (0, 15), 1e-6)
    for bit in range(4):
        assert f"vband{bit} bandsrc{bit} 0 pwl(0 0 5e-08 0 5.01e-08 1.8)" in deck
    assert "vtune tune 0 0.9" in deck
    assert ".options reltol=0.0001" in deck
    assert "tran 2e-11 1e-06 0 2e-11" in deck


# stepped against point-by-point curves

from sukvane.benches import curve_check  # noqa: E402


@pytest.mark.parametrize("order", [(1.0, 1.002), (1.002, 1.0)])
def test_curve_gap_is_the_largest_relative_difference(order):
    print(f"checking the gap of two sweeps scaled {order}")
    control = np.array([0.5, 0.9, 1.3])
    base = np.array([400e6, 500e6, 600e6])
    first = {0: (control, base * order[0]), 7: (control, base * np.array([1.0, 1.0, 1.001]))}
    second = {0: (control, base * order[1]), 7: (control, base)}
    assert curve_check.worst_gap(first, second) == pytest.approx(0.2, rel=2e-3)


def test_curve_gap_fails_on_other_bands_or_points():
    print("checking sweeps that do not match")
    control = np.array([0.5, 0.9])
    curve = (control, np.array([4e8, 5e8]))
    with pytest.raises(MeasureError):
        curve_check.worst_gap({0: curve}, {1: curve})
    with pytest.raises(MeasureError):
        curve_check.worst_gap({0: curve}, {0: (control + 0.1, curve[1])})
    with pytest.raises(MeasureError):
        curve_check.worst_gap({0: curve}, {0: (control, np.array([0.0, 5e8]))})
