"""Oscillator curve and band search tests"""

from pathlib import Path

import numpy as np
import pytest

from sukvane import spice, vco_curve
from sukvane.benches.vco import curve_counter, search_band, search_margin
from sukvane.measure import MeasureError

MHZ = 1e6
VDD = 1.8
CONTROL = np.round(np.arange(0.5, 1.3001, 0.1), 2)
ROOT = Path(__file__).resolve().parents[1]
RING_NODES = {"p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4"}


def linear_band(at_third, at_two_thirds):
    """Band that is linear in vctrl and passes the given frequencies at VDD/3 and 2VDD/3."""
    slope = (at_two_thirds - at_third) / (VDD / 3)
    return CONTROL, at_third + slope * (CONTROL - VDD / 3)


# search margin

def test_margin_is_distance_to_nearer_end_in_percent():
    print("checking the margin inside one band")
    assert search_margin(linear_band(550 * MHZ, 700 * MHZ), VDD, 600 * MHZ) == pytest.approx(100 / 12, rel=1e-6)
    assert search_margin(linear_band(500 * MHZ, 640 * MHZ), VDD, 600 * MHZ) == pytest.approx(100 * 40 / 600, rel=1e-6)


def test_margin_is_negative_outside_the_band():
    print("checking a target above the band")
    assert search_margin(linear_band(600 * MHZ, 780 * MHZ), VDD, 800 * MHZ) == pytest.approx(-2.5, rel=1e-6)


# band choice by the logic's search

def ladder(centre_of_band_3):
    """Sixteen bands 8.5% apart with Kvco/f of 0.3 /V, band 3 at centre_of_band_3 at mid-rail."""
    return {band: (CONTROL, centre_of_band_3 * 1.085 ** (band - 3) * np.exp(0.3 * (CONTROL - VDD / 2)))
            for band in range(16)}


def test_counter_counts_a_quarter_of_the_divided_ring():
    print("checking the count of 800 MHz at mid-rail")
    count = curve_counter({0: (CONTROL, np.full(CONTROL.size, 800 * MHZ))}, VDD)
    assert count(0, 1) == 128
    with pytest.raises(MeasureError):
        count(1, 1)
    with pytest.raises(MeasureError):
        count(0, 3)


def test_search_takes_the_band_the_logic_takes():
    print("checking the band for 600 MHz on a sixteen-band ladder")
    assert search_band(ladder(603 * MHZ), VDD, 600 * MHZ) == 3
    assert search_band(ladder(603 * MHZ), VDD, 700 * MHZ) == 5


def test_search_fails_when_no_band_holds_target():
    print("checking a target that no band holds")
    with pytest.raises(MeasureError):
        search_band(ladder(200 * MHZ), VDD, 800 * MHZ)


def test_search_rejects_a_target_off_the_ratios():
    print("checking a target that is no divide ratio of the reference")
    with pytest.raises(MeasureError):
        search_band(ladder(603 * MHZ), VDD, 650 * MHZ)


# deck

def test_deck_sets_band_bits_and_sweeps():
    print("checking the deck for band 5")
    deck = vco_curve.deck("* models", VDD, 5, [0.5, 0.9, 1.3], "vco", stepped=False)
    assert "vband0 bandsrc0 0 1.8" in deck
    assert "vband1 bandsrc1 0 0" in deck
    assert "vband2 bandsrc2 0 1.8" in deck
    assert "vband3 bandsrc3 0 0" in deck
    assert " band0 band1 band2 band3 p1 " in deck
    assert deck.count(" phase_buf") == 12
    assert deck.count("tran ") == 3
    assert "alter vtune dc = 0.9" in deck
    assert ".ic v(p1)=1.40 v(n1)=1.60" in deck


def test_deck_sets_temperature_after_the_models():
    print("checking the deck's own temperature line")
    deck = vco_curve.deck("* models", VDD, 0, [0.9], "vco", temp=-40)
    assert deck.index(".temp -40") > deck.index("* models")
    assert ".temp" not in vco_curve.deck("* models", VDD, 0, [0.9], "vco")


def test_deck_fails_without_kit(monkeypatch):
    print("checking the deck with PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError):
        vco_curve.deck("* models", VDD, 0, [0.9], "vco")


def ring_node_capacitors(text):
    """Names of the kit capacitors that a netlist hangs on a ring node."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 3 and words[3].startswith("sky130_fd_pr__cap_") and RING_NODES & {words[1], words[2]}:
            found.append(words[0])
    return found


def test_ring_nodes_carry_no_wire_estimate():
    print("checking that the oscillator deck, pll_core and the phases deck leave the ring's wiring to its extraction")
    assert ring_node_capacitors(vco_curve.deck("* models", VDD, 0, [0.9], "vco")) == []
    for name in ("circuits/pll_core.spice", "benches/phases.sp"):
        assert ring_node_capacitors((ROOT / name).read_text()) == [], name
    assert ring_node_capacitors("xwp1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41") == ["xwp1"]


def test_temperature_check_accepts_matching_log():
    print("checking a log with two analyses at -40 C")
    log = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n" * 2
    vco_curve.check_temperature(log, -40, 2)


@pytest.mark.parametrize("temps", [(-40, 27), (27, -40)])
def test_temperature_check_rejects_any_other_temperature(temps):
    print(f"checking a log with analyses at {temps}")
    log = "".join(f"Doing analysis at TEMP = {t:.6f} and TNOM = 27.000000\n" for t in temps)
    with pytest.raises(spice.SpiceError):
        vco_curve.check_temperature(log, -40, 2)


def test_temperature_check_rejects_missing_lines():
    print("checking a log with fewer analyses than points")
    with pytest.raises(spice.SpiceError):
        vco_curve.check_temperature("Doing analysis at TEMP = 125.000000\n", 125, 3)
    with pytest.raises(spice.SpiceError):
        vco_curve.check_temperature("", 125, 1)


def test_curves_fail_without_waveform(tmp_path, monkeypatch):
    print("checking a run that writes no waveform")
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, cpu_seconds=None: "")
    with pytest.raises(spice.SpiceError):
        vco_curve.measure_curves(tmp_path, "* models", VDD, [0], [0.5, 0.9], stepped=False)


def test_curves_fail_on_garbled_waveform(tmp_path, monkeypatch):
    print("checking a run that writes a garbled waveform")

    def garbled(deck, folder, name, cpu_seconds=None):
        for index in range(2):
            (tmp_path / f"vco_band0_point{index}.txt").write_text("time v(ph0)\n0 x\n1 y\n")
        return ""

    monkeypatch.setattr(spice, "run", garbled)
    with pytest.raises(spice.SpiceError):
        vco_curve.measure_curves(tmp_path, "* models", VDD, [0], [0.5, 0.9], stepped=False)


def write_points(folder, name, deck, value):
    """Write every point of a deck as the waveform that value(time) gives."""
    time = np.arange(0, 20e-9, 5e-12)
    rows = "\n".join(f"{t:.4e} {v}" for t, v in zip(time, value(time)))
    for index in range(deck.count("tran ")):
        (folder / f"{name}_point{index}.txt").write_text("time v(ph0)\n" + rows + "\n")


def square_700(time):
    return np.where(np.sin(2 * np.pi * 700e6 * time) > 0, 1.8, 0.0)


def test_curves_fail_on_stopped_ring(tmp_path, monkeypatch):
    print("checking a ring that does not start, even with the larger kick")
    kicks = []

    def stopped(deck, folder, name, cpu_seconds=None):
        kicks.append(deck.count(".ic v(p1)=0.90"))
        write_points(tmp_path, name, deck, lambda time: np.full_like(time, 1.8))
        return ""

    monkeypatch.setattr(spice, "run", stopped)
    with pytest.raises(MeasureError):
        vco_curve.measure_curves(tmp_path, "* models", VDD, [0], [0.5, 0.9], stepped=False)
    assert kicks == [0, 1]


def test_curves_rerun_a_point_that_did_not_start(tmp_path, monkeypatch):
    print("checking that a stopped point is run again with the larger kick")

    def late_start(deck, folder, name, cpu_seconds=None):
        started = ".ic v(p1)=0.90" in deck
        write_points(tmp_path, name, deck, square_700 if started else (lambda time: np.full_like(time, 1.8)))
        return ""

    monkeypatch.setattr(spice, "run", late_start)
    curves = vco_curve.measure_curves(tmp_path, "* models", VDD, [0], [0.5, 0.9], stepped=False)
    assert curves[0][1] == pytest.approx([700e6, 700e6], rel=2e-3)


def test_curves_rerun_a_stalled_deck_with_the_stall_kick(tmp_path, monkeypatch):
    print("checking that a deck that times out is run again with the 0.3 V kick")
    kicks = []

    def stall(deck, folder, name, cpu_seconds=None):
        kicks.append(".ic v(p1)=1.30" in deck)
        if len(kicks) == 1:
            raise spice.SpiceTimeout(f"{name}: ngspice used its {cpu_seconds} s of processor time")
        write_points(tmp_path, name, deck, square_700)
        return ""

    monkeypatch.setattr(spice, "run", stall)
    curves = vco_curve.measure_curves(tmp_path, "* models", VDD, [0], [0.5, 0.9], stepped=False)
    assert kicks == [False, True]
    assert curves[0][1] == pytest.approx([700e6, 700e6], rel=2e-3)


def test_curves_fail_when_the_stall_kick_stalls_too(tmp_path, monkeypatch):
    print("checking that a second time-out fails the curve")
    calls = []

    def stall(deck, folder, name, cpu_seconds=None):
        calls.append(cpu_seconds)
        raise spice.SpiceTimeout(f"{name}: ngspice used its {cpu_seconds} s of processor time")

    monkeypatch.setattr(spice, "run", stall)
    with pytest.raises(spice.SpiceError):
        vco_curve.measure_curves(tmp_path, "* models", VDD, [0], [0.5, 0.9], stepped=False)
    assert calls == [vco_curve.stall_limit(2)] * 2


def test_curves_do_not_retry_other_errors(tmp_path, monkeypatch):
    print("checking that an ngspice error other than a time-out is not retried")
    calls = []

    def broken(deck, folder, name, cpu_seconds=None):
        calls.append(name)
        raise spice.SpiceError(f"{name}: ngspice exited 1")

    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(spice.SpiceError):
        vco_curve.measure_curves(tmp_path, "* models", VDD, [0], [0.5, 0.9], stepped=False)
    assert len(calls) == 1


def test_curves_measure_known_frequency(tmp_path, monkeypatch):
    print("checking a 700 MHz square wave")

    def square(deck, folder, name, cpu_seconds=None):
        time = np.arange(0, 20e-9, 5e-12)
        value = np.where(np.sin(2 * np.pi * 700e6 * time) > 0, 1.8, 0.0)
        for index in range(2):
            rows = "\n".join(f"{t:.4e} {v}" for t, v in zip(time, value))
            (tmp_path / f"vco_band0_point{index}.txt").write_text("time v(ph0)\n" + rows + "\n")
        return ""

    monkeypatch.setattr(spice, "run", square)
    curves = vco_curve.measure_curves(tmp_path, "* models", VDD, [0], [0.5, 0.9], stepped=False)
    assert curves[0][1] == pytest.approx([700e6, 700e6], rel=2e-3)
    assert (tmp_path / "vco_curves.csv").is_file()


def test_slow_band_uses_fewer_periods():
    print("checking a 180 MHz wave with four edges")
    time = np.arange(0, 20e-9, 5e-12)
    value = np.where(np.sin(2 * np.pi * 180e6 * (time - 1e-9)) > 0, 1.8, 0.0)
    assert vco_curve.settled_frequency(time, value, 0.9) == pytest.approx(180e6, rel=2e-3)


# stepped sweep

def stepped_wave(frequencies, stop=None):
    """Square wave that runs at each frequency for its hold of a stepped sweep, phase-continuous."""
    ends = vco_curve.hold_ends(len(frequencies))
    time = np.arange(0, ends[-1] if stop is None else stop, 2e-12)
    starts = np.array([0.0] + ends[:-1])
    index = np.searchsorted(starts, time, side="right") - 1
    rate = np.array(frequencies)[index]
    phase = np.cumsum(rate) * 2e-12
    return time, np.where(np.sin(2 * np.pi * phase) > 0, 1.8, 0.0)


@pytest.mark.parametrize("frequencies", [(500e6, 800e6, 650e6), (800e6, 500e6, 650e6)])
def test_stepped_sweep_reads_each_hold(frequencies):
    print(f"checking a stepped sweep at {[f / 1e6 for f in frequencies]} MHz")
    time, value = stepped_wave(frequencies)
    found = vco_curve.held_frequencies(time, value, 0.9, len(frequencies))
    assert found == pytest.approx(frequencies, rel=2e-3)


def test_stepped_sweep_fails_on_a_slow_point():
    print("checking a point with too few edges in its window")
    time, value = stepped_wave((500e6, 100e6))
    with pytest.raises(MeasureError):
        vco_curve.held_frequencies(time, value, 0.9, 2)


def test_stepped_sweep_fails_when_cut_short():
    print("checking a sweep that stops before its last point")
    time, value = stepped_wave((500e6, 600e6), stop=vco_curve.hold_ends(2)[-1] - 3e-9)
    with pytest.raises(MeasureError):
        vco_curve.held_frequencies(time, value, 0.9, 2)


def test_stepped_deck_runs_one_transient():
    print("checking the stepped deck for band 2")
    deck = vco_curve.deck("* models", VDD, 2, [0.5, 0.9, 1.3], "vco")
    assert deck.count("tran ") == 1
    assert "alter" not in deck
    assert "vtune tune 0 pwl(0 0.5 2e-08 0.5 2.02e-08 0.9 3.6e-08 0.9 3.62e-08 1.3)" in deck
    assert "wrdata vco_band2.txt v(ph0)" in deck


def test_stepped_curves_keep_the_callers_order(tmp_path, monkeypatch):
    print("checking that a stepped sweep runs rising and returns the caller's order")
    decks = []

    def rising(deck, folder, name, cpu_seconds=None):
        decks.append(deck)
        time, value = stepped_wave((500e6, 600e6, 700e6))
        rows = "\n".join(f"{t:.5e} {v}" for t, v in zip(time, value))
        (tmp_path / "vco_band0.txt").write_text("time v(ph0)\n" + rows + "\n")
        return ""

    monkeypatch.setattr(spice, "run", rising)
    control, frequency = vco_curve.measure_curves(tmp_path, "* models", VDD, [0], [0.9, 0.5, 1.3])[0]
    assert list(control) == [0.9, 0.5, 1.3]
    assert frequency == pytest.approx([600e6, 500e6, 700e6], rel=2e-3)
    assert "pwl(0 0.5 " in decks[0]


def test_stepped_curves_fail_on_garbled_waveform(tmp_path, monkeypatch):
    print("checking a stepped run that writes a garbled waveform")

    def garbled(deck, folder, name, cpu_seconds=None):
        (tmp_path / f"{name}.txt").write_text("time v(ph0)\n0 x\n1 y\n")
        return ""

    monkeypatch.setattr(spice, "run", garbled)
    with pytest.raises(spice.SpiceError):
        vco_curve.measure_curves(tmp_path, "* models", VDD, [0], [0.5, 0.9])


def test_deck_takes_a_tighter_reltol(monkeypatch):
    print("checking SUKVANE_RELTOL in the deck")
    monkeypatch.setenv("SUKVANE_RELTOL", "1e-4")
    assert ".options reltol=0.0001" in vco_curve.deck("* models", VDD, 0, [0.9], "vco")
    monkeypatch.delenv("SUKVANE_RELTOL")
    assert "reltol" not in vco_curve.deck("* models", VDD, 0, [0.9], "vco")


@pytest.mark.parametrize("text", ["tight", "0", "0.5"])
def test_deck_rejects_a_garbled_reltol(monkeypatch, text):
    monkeypatch.setenv("SUKVANE_RELTOL", text)
    with pytest.raises(spice.SpiceError):
        vco_curve.deck("* models", VDD, 0, [0.9], "vco")
