"""Start-in-lock arithmetic"""

import re
from pathlib import Path

import numpy as np
import pytest

from sukvane import loop_lock, measure, spice


def test_kit_file_needs_pdk_root(monkeypatch, tmp_path):
    print("checking kit lookup ...")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError):
        loop_lock.kit_file(loop_lock.KIT_CELLS)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError):
        loop_lock.kit_file(loop_lock.KIT_CELLS)
    target = tmp_path / loop_lock.KIT_CELLS
    target.parent.mkdir(parents=True)
    target.write_text("* cells\n")
    assert loop_lock.kit_file(loop_lock.KIT_CELLS) == target


def test_clock_pwl_edges_and_falls():
    print("checking reference PWL ...")
    text = loop_lock.clock_pwl([10e-9, 20e-9, 23e-9], 1.8, 30e-9)
    values = [float(word.rstrip("p")) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times[:5] == pytest.approx([0, 10000, 10100, 15000, 15100])
    assert levels[:5] == [0, 0, 1.8, 1.8, 0]
    assert np.any(np.isclose(times, 21500))
    assert np.all(np.diff(times) >= 0)
    assert loop_lock.clock_pwl([], 1.8, 30e-9).split()[-2:] == ["30000.000p", "0"]
    with pytest.raises(measure.MeasureError):
        loop_lock.clock_pwl([10e-9, 10.1e-9], 1.8, 30e-9)


def test_settled_period_known_and_short():
    print("checking feedback period ...")
    rises = 5e-9 + np.cumsum(np.full(8, 10.02e-9))
    assert loop_lock.settled_period(rises, 40e-9) == pytest.approx(10.02e-9)
    with pytest.raises(loop_lock.LockError):
        loop_lock.settled_period(rises, 70e-9)


def test_corrected_vctrl_gain_and_secant():
    print("checking lock point correction ...")
    period = 8 / 792e6
    assert loop_lock.corrected_vctrl(0.9, period, 400e6) == pytest.approx(0.92)
    faster = 8 / 808e6
    assert loop_lock.corrected_vctrl(0.9, faster, 400e6) == pytest.approx(0.88)
    assert loop_lock.corrected_vctrl(0.92, 8 / 804e6, 1.0, 0.9, period) == pytest.approx(0.9 + 8 / 12 * 0.02)
    with pytest.raises(loop_lock.LockError):
        loop_lock.corrected_vctrl(0.9, period, -400e6)


def test_reference_rises_follow_then_run_periodic():
    print("checking reference schedule ...")
    fb = np.array([3.0, 4.0, 12.0, 22.0, 32.0]) * 1e-9
    rises = loop_lock.reference_rises(fb, 50e-12, 100e-12, 42e-9 - 50e-12, 80e-9)
    expected_start = [3.0e-9 - 150e-12, 12.0e-9 - 150e-12, 22.0e-9 - 150e-12, 32.0e-9 - 150e-12]
    assert rises[:4] == pytest.approx(expected_start)
    assert rises[4:] == pytest.approx(42e-9 - 150e-12 + 10e-9 * np.arange(4))
    stepped = loop_lock.reference_rises(fb, 50e-12, 100e-12, 42e-9 - 50e-12, 80e-9,
                                        step_at=57e-9, step_s=1e-9)
    assert stepped[4:6] == pytest.approx(rises[4:6])
    assert np.array(stepped[6:]) - np.array(rises[6:]) == pytest.approx(np.full(2, 1e-9))
    early = loop_lock.reference_rises(fb, 50e-12, 100e-12, 42e-9 - 50e-12, 80e-9,
                                      step_at=30e-9, step_s=-100e-12)
    assert np.array(early[4:]) - np.array(rises[4:]) == pytest.approx(np.full(4, -100e-12))


NEEDED = ["nbias", "pbias", "ncp", "pcp", "vbf", "vbn", "vbp", "xcpfine.dummy", "xcpcoarse.dummy"]


def held_log(**changes):
    values = {f"xpll.{node}": 0.5 + 0.01 * index for index, node in enumerate(NEEDED)}
    values.update(changes)
    lines = ["Doing analysis at TEMP = 27", "vdd = 1.800000e+00"]
    lines += [f"{node} = {value}" for node, value in values.items()]
    lines += ["xpll.ph3 = 1.7", "vsupply#branch = -1.2e-03"]
    return "\n".join(lines) + "\n"


def test_held_values_reads_print_all():
    print("checking start values ...")
    values = loop_lock.held_values(held_log(**{"xpll.xbias.xref": "8.95e-01"}), 1.8, "test")
    assert values["xpll.xbias.xref"] == pytest.approx(0.895)
    assert values["xpll.pcp"] == pytest.approx(0.53)
    assert "xpll.ph3" not in values and "vdd" not in values
    assert len(values) == len(NEEDED) + 1


def test_held_values_rejects_missing_garbled_and_false_state():
    log = held_log()
    with pytest.raises(loop_lock.LockError):
        loop_lock.held_values(log.replace("xpll.pcp =", "xpll.pcx ="), 1.8, "test")
    with pytest.raises(loop_lock.LockError):
        loop_lock.held_values(held_log(**{"xpll.ncp": "nan0x"}), 1.8, "test")
    with pytest.raises(loop_lock.LockError):
        loop_lock.held_values(held_log(**{"xpll.xbias.rref2": 28.1}), 1.8, "test")
    with pytest.raises(loop_lock.LockError):
        loop_lock.held_values("", 1.8, "test")


def test_arrival_last_excursion():
    print("checking bias arrival ...")
    time_s = np.linspace(0, 5e-6, 501)
    pcp = 0.655 + 1.0 * np.exp(-time_s / 0.5e-6)
    ncp = 0.646 - 0.5 * np.exp(-time_s / 0.1e-6)
    data = {"time": time_s, "v(xpll.pcp)": pcp, "v(xpll.ncp)": ncp}
    expected = 0.5e-6 * np.log(100)
    assert loop_lock.arrival(data, {"xpll.pcp": 0.655, "xpll.ncp": 0.646}, "test") == pytest.approx(expected, abs=0.02e-6)
    assert loop_lock.arrival(data, {"xpll.ncp": 0.646}, "test") == pytest.approx(0.1e-6 * np.log(50), abs=0.02e-6)
    with pytest.raises(loop_lock.LockError):
        loop_lock.arrival(data, {"xpll.pcp": 0.700}, "test")
    with pytest.raises(loop_lock.LockError):
        loop_lock.arrival(data, {"xpll.nbias": 0.785}, "test")


def subckt_ports(path, name):
    """Ports of one subcircuit, with its continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.findall(rf"^\.subckt\s+{name}\s+(.*)$", text, flags=re.MULTILINE)
    assert len(found) == 1, f"{name} is not defined once in {path}"
    return found[0].split()


def test_four_band_bits_reach_the_ring_and_the_core():
    print("checking the band bits of ring_core, pll_core and the held blocks")
    root = Path(__file__).resolve().parents[1]
    ring = subckt_ports(root / "circuits" / "ring_core.spice", "ring_core")
    assert ring[5:9] == ["band0", "band1", "band2", "band3"] and ring[9] == "p1"
    core = subckt_ports(root / "circuits" / "pll_core.spice", "pll_core")
    assert core[4:9] == ["band0", "band1", "band2", "band3", "sel0"]
    held = loop_lock.held_blocks()
    assert "xring vdd vss vbf vbn vbp band0 band1 band2 band3 p1 " in held
    assert subckt_ports_text(held, "loop_held")[3:7] == ["band0", "band1", "band2", "band3"]


def subckt_ports_text(text, name):
    (line,) = [line for line in text.splitlines() if line.startswith(f".subckt {name} ")]
    return line.split()[2:]


def plain_deck(offsets, plain, step_s, stop, respond=True):
    """A reference into an RC net and a feedback source whose offsets are given, run by locked_control."""
    lock_start = 50e-9
    rises = lock_start + loop_lock.PERIOD * np.arange(int(stop / loop_lock.PERIOD))
    rises = rises[rises < stop - loop_lock.PERIOD]
    fb = rises + offsets[:rises.size]
    lines = ["* Self-stepping control", f"vrefsrc refsrc 0 pwl({loop_lock.clock_pwl(rises, 1.8, stop)})",
             "rref refsrc ref 1k", "cref ref 0 5f",
             f"vfb xpll.fb 0 pwl({loop_lock.clock_pwl(fb, 1.8, stop)})", ".options method=trap",
             ".control", *loop_lock.locked_control(lock_start, 0.0, plain, step_s, 100e-9, 1.8, "plain",
                                                   ["v(ref)", "v(xpll.fb)"], stop, 50e-12, respond),
             ".endc", ".end"]
    return "\n".join(lines) + "\n", rises


def test_locked_control_steps_after_the_first_still_window(tmp_path):
    print("checking the self-stepping run on ngspice ...")
    plain = loop_lock.PlainCycles(least=30, most=60, accept=1.8e-12)

    # Offsets that move 3 ps a cycle up to cycle 37 and stay put after it
    cycles = np.arange(80)
    offsets = 20e-12 + 3e-12 * np.minimum(cycles, 37)
    stop = 50e-9 + 60 * loop_lock.PERIOD + 100e-9 + loop_lock.PERIOD
    deck, rises = plain_deck(offsets, plain, 1e-9, stop)
    log = spice.run(deck, tmp_path, "plain")
    assert loop_lock.plain_count(log, plain, "plain") == 45
    data = spice.read_wrdata(tmp_path / "plain.txt")
    ref = measure.crossings(data["time"], data["v(ref)"], 0.9, "rise")

    # Every reference edge from cycle 45 on comes 1 ns later, and the run ends 100 ns past it
    delay = ref[:45] - rises[:45]
    assert np.ptp(delay) < 1e-12
    assert ref[45:] - rises[45:ref.size] == pytest.approx(delay[0] + 1e-9, abs=1e-12)
    assert data["time"][-1] == pytest.approx(rises[45] + 100e-9, abs=0.2e-9)

    # Falling offsets step at the first window too, and a run that never settles steps at the last
    deck, _ = plain_deck(20e-12 - 3e-12 * np.minimum(cycles, 24), plain, 1e-9, stop)
    assert loop_lock.plain_count(spice.run(deck, tmp_path, "plain"), plain, "plain") == 30
    deck, _ = plain_deck(20e-12 + 3e-12 * cycles, plain, 1e-9, stop)
    assert loop_lock.plain_count(spice.run(deck, tmp_path, "plain"), plain, "plain") == 60


def test_locked_control_without_a_step_ends_after_the_plain_cycles(tmp_path):
    print("checking the plain run on ngspice ...")
    plain = loop_lock.PlainCycles(least=30, most=60, accept=1.8e-12)
    cycles = np.arange(80)
    stop = 50e-9 + 60 * loop_lock.PERIOD + loop_lock.PERIOD
    for offsets, count in [(20e-12 + 3e-12 * np.minimum(cycles, 37), 45), (20e-12 + 3e-12 * cycles, 60)]:
        deck, rises = plain_deck(offsets, plain, 1e-9, stop, respond=False)
        assert "alter" not in deck
        log = spice.run(deck, tmp_path, "plain")
        assert loop_lock.plain_count(log, plain, "plain") == count
        data = spice.read_wrdata(tmp_path / "plain.txt")
        ref = measure.crossings(data["time"], data["v(ref)"], 0.9, "rise")

        # The run halts three quarters of a period after the last plain rise, with every rise on time
        assert ref.size == count
        assert ref - rises[:count] == pytest.approx(np.full(count, ref[0] - rises[0]), abs=1e-12)
        assert data["time"][-1] == pytest.approx(rises[count - 1] + 0.75 * loop_lock.PERIOD, abs=0.2e-9)


def test_window_drift_matches_a_line():
    print("checking the drift the run reads ...")
    assert loop_lock.window_drift(1e-12 * np.array([3, 4, 5, 6, 7])) == pytest.approx(4e-12)
    assert loop_lock.window_drift(1e-12 * np.array([7, 6, 5, 4, 3])) == pytest.approx(-4e-12)
    assert loop_lock.drift_weights(5) == pytest.approx([-0.8, -0.4, 0, 0.4, 0.8])
    noisy = 1e-12 * np.array([8.35, 8.68, 8.74, 8.24, 7.71])
    assert loop_lock.window_drift(noisy) == pytest.approx(-0.688e-12, abs=1e-16)
    with pytest.raises(loop_lock.LockError):
        loop_lock.window_drift([1e-12])
    with pytest.raises(loop_lock.LockError):
        loop_lock.window_drift([1e-12, float("nan"), 0])


def test_plain_count_reads_one_scheduled_count():
    print("checking the printed count of plain cycles ...")
    plain = loop_lock.PlainCycles(least=30, most=60, accept=1.8e-12)
    assert loop_lock.plain_count("x\nplain = 3.500000e+01\n", plain, "run") == 35
    for log in ["", "plain = 3.300000e+01\n", "plain = 6.500000e+01\n", "plain = x\n",
                "plain = 3.0e+01\nplain = 3.5e+01\n", "plain = 3.55e+01\n"]:
        with pytest.raises(loop_lock.LockError):
            loop_lock.plain_count(log, plain, "run")
    for wrong in [loop_lock.PlainCycles(30, 62, 1e-12), loop_lock.PlainCycles(30, 25, 1e-12),
                  loop_lock.PlainCycles(30, 60, 0.0), loop_lock.PlainCycles(30.0, 60, 1e-12)]:
        with pytest.raises(loop_lock.LockError):
            loop_lock.check_plain(wrong)


def test_off_plates_follow_the_band_bits():
    print("checking the plates behind off switches ...")
    assert loop_lock.off_plates(0) == {}
    plates = loop_lock.off_plates(0b0101)
    assert len(plates) == 16
    assert plates["xpll.xring.b0_p1"] == "xpll.p1" and plates["xpll.xring.b2_n4"] == "xpll.n4"
    assert not any(name.startswith(("xpll.xring.b1_", "xpll.xring.b3_")) for name in plates)
    assert len(loop_lock.off_plates(15)) == 32


def test_plate_charges_known_and_missing():
    print("checking the plate charges ...")
    time_s = np.linspace(0, 134e-9, 13401)
    ring = 1.2 + 0.4 * np.sin(2 * np.pi * 800e6 * time_s)
    data = {"time": time_s}
    for plate, node in loop_lock.off_plates(0b1000).items():
        data[f"v({node})"] = ring
        data[f"v({plate})"] = ring - 0.97 + np.where(time_s < 100e-9, 0.3, 0.0)
    charges = loop_lock.plate_charges(data, 0b1000, "pass")
    assert len(charges) == 8
    assert charges["xpll.xring.b3_p1"] == pytest.approx(0.97, abs=1e-9)

    # Start values keep the charge against the ring node's own start, kicked or not
    starts = {"xpll.p1": 0.95, "xpll.n1": 1.45, "xpll.p2": 1.2}
    values = loop_lock.charged_plates(starts, {"xpll.xring.b3_p1": 0.97, "xpll.xring.b3_n1": 0.97,
                                               "xpll.xring.b3_p2": 0.5})
    assert values == pytest.approx({"xpll.xring.b3_p1": -0.02, "xpll.xring.b3_n1": 0.48, "xpll.xring.b3_p2": 0.7})
    with pytest.raises(loop_lock.LockError):
        loop_lock.charged_plates(starts, {"xpll.xring.b3_n4": 0.97})
    with pytest.raises(loop_lock.LockError):
        loop_lock.charged_plates(starts, {"xpll.vctrl_p1": 0.97})
    del data["v(xpll.xring.b3_n2)"]
    with pytest.raises(loop_lock.LockError):
        loop_lock.plate_charges(data, 0b1000, "pass")
    with pytest.raises(loop_lock.LockError):
        loop_lock.plate_charges({"time": time_s[:5]}, 0, "pass")


def ring_data(frequency, charge, band, stop=loop_lock.CHARGE_STOP, ph0=True):
    """An oscillator run as the charge deck writes it, with its plates at a known charge."""
    time_s = np.linspace(0, stop, int(stop / 5e-12) + 1)
    ring = 1.2 + 0.4 * np.sin(2 * np.pi * frequency * time_s)
    data = {"time": time_s}
    if ph0:
        data["v(ph0)"] = 0.855 + 0.8 * np.sin(2 * np.pi * frequency * time_s)
    for plate, node in loop_lock.off_plates(band).items():
        data[f"v({node[5:]})"] = ring
        data[f"v({plate[5:]})"] = ring - charge
    return data


def test_charge_deck_saves_the_off_plates():
    print("checking the oscillator deck that charges the plates ...")
    text = loop_lock.charge_deck("* includes", 1.71, 0b0101, 0.96, "locked_charge")
    saved = re.search(r"^\.save (.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert saved is not None
    written = re.search(r"^wrdata locked_charge\.txt (.*)$", text, re.MULTILINE).group(1).split()
    assert written[0] == "v(ph0)" and len(written) == 1 + 16 + 8
    assert "v(xring.b0_p1)" in written and "v(xring.b2_n4)" in written and "v(p3)" in written
    assert not any("b1_" in name or "b3_" in name or "xpll" in name for name in written)
    assert "vtune tune 0 0.96" in text
    assert re.search(r"^tran 2\.5e-11 2e-07 ", text, re.MULTILINE)
    assert re.search(r"^vband2 bandsrc2 0 1\.71$", text, re.MULTILINE)
    assert re.search(r"^vband1 bandsrc1 0 0(\.0)?$", text, re.MULTILINE)


def test_late_frequency_known_short_and_flat():
    print("checking the oscillator run's late frequency ...")
    time_s = np.linspace(0, 200e-9, 40001)
    for frequency in (802.79e6, 401.4e6):
        value = 0.855 + 0.8 * np.sin(2 * np.pi * frequency * time_s)
        assert loop_lock.late_frequency(time_s, value, 1.71, 40e-9) == pytest.approx(frequency, rel=2e-5)

    # A ring that speeds up is read over the last window only
    value = 0.855 + 0.8 * np.sin(2 * np.pi * np.where(time_s < 100e-9, 700e6 * time_s,
                                                      800e6 * time_s - 10.0))
    assert loop_lock.late_frequency(time_s, value, 1.71, 40e-9) == pytest.approx(800e6, rel=2e-5)
    with pytest.raises(measure.MeasureError):
        loop_lock.late_frequency(time_s, np.full_like(time_s, 0.2), 1.71, 40e-9)
    with pytest.raises(measure.MeasureError):
        loop_lock.late_frequency(time_s[:1000], value[:1000], 1.71, 40e-9)
    with pytest.raises(measure.MeasureError):
        loop_lock.late_frequency(time_s, value[:-1], 1.71, 40e-9)


def test_ring_charges_named_as_in_the_loop(monkeypatch, tmp_path):
    print("checking the plate charges of the oscillator run ...")
    decks = []
    runs = {"data": ring_data(802.79e6, 0.965, 15)}
    monkeypatch.setattr(spice, "run", lambda text, folder, name: decks.append(text) or "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path: runs["data"])
    charges, frequency = loop_lock.ring_charges(tmp_path, "* includes", 1.71, 15, 0.972, "locked_charge")
    assert frequency == pytest.approx(802.79e6, rel=2e-5)
    assert set(charges) == set(loop_lock.off_plates(15))
    assert charges["xpll.xring.b3_n4"] == pytest.approx(0.965)
    assert len(decks) == 1

    # A ring that does not run under either kick fails, after the large kick was tried
    flat = ring_data(802.79e6, 0.965, 15)
    flat["v(ph0)"] = np.full_like(flat["time"], 1.6)
    runs["data"] = flat
    decks.clear()
    with pytest.raises(loop_lock.LockError):
        loop_lock.ring_charges(tmp_path, "* includes", 1.71, 15, 0.972, "locked_charge")
    assert len(decks) == 2 and "v(p1)=0.81" in decks[1]

    # A run without ph0 or a plate fails
    runs["data"] = ring_data(802.79e6, 0.965, 15, ph0=False)
    with pytest.raises(loop_lock.LockError):
        loop_lock.ring_charges(tmp_path, "* includes", 1.71, 15, 0.972, "locked_charge")
    data = ring_data(802.79e6, 0.965, 15)
    del data["v(xring.b2_p3)"]
    runs["data"] = data
    with pytest.raises(loop_lock.LockError):
        loop_lock.ring_charges(tmp_path, "* includes", 1.71, 15, 0.972, "locked_charge")


def test_start_up_starts_from_the_oscillator_run(monkeypatch, tmp_path):
    print("checking the start-up passes from the oscillator run ...")
    decks = []

    # The loop runs at the reference rate at 0.955 V and the oscillator alone at 0.957 V
    def fake_run(text, folder, name):
        decks.append((name, text))
        return ""

    def fake_data(path):
        if "charge" in Path(path).name:
            return ring_data(800e6 * (1 + 0.5 * (0.96 - 0.957)), 0.96, 15)
        time_s = np.linspace(0, 134e-9, 2001)
        data = {"time": time_s, "v(ref)": np.zeros_like(time_s), "v(xpll.fb)": np.zeros_like(time_s)}
        for plate, node in loop_lock.off_plates(15).items():
            data[f"v({node})"] = np.full_like(time_s, 1.2)
            data[f"v({plate})"] = np.full_like(time_s, 0.23)
        return data

    passes = []

    def fake_edges(data, vector, vdd, name):
        vctrl = float(re.search(r"vctrl ([0-9.]+) V", decks[-1][1]).group(1))
        plates = re.search(r"v\(xpll\.xring\.b0_p1\)=([-0-9.]+)", decks[-1][1])
        passes.append((vctrl, None if plates is None else 1.2 - float(plates.group(1))))
        error = -0.5 * (vctrl - 0.955)
        return 2.4e-9 + loop_lock.PERIOD * (1 + error) * np.arange(14)

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(spice, "read_wrdata", fake_data)
    monkeypatch.setattr(loop_lock, "rising_edges", fake_edges)
    monkeypatch.setattr(loop_lock, "buffer_delay", lambda *arguments: 0.2e-9)
    monkeypatch.setattr(loop_lock, "bias_point", lambda *arguments, **keywords: {
        **{f"xpll.{node}": 1.2 for node in loop_lock.RING_NODES}})
    start = loop_lock.start_up(tmp_path, "* includes", 1.71, 15, (1, 0), 0.96, 0.09, 0.5 * 800e6, "locked")

    # The oscillator run comes first, and the first pass starts at its vctrl with its charges
    assert decks[0][0] == "locked_charge" and "vtune tune 0 0.96" in decks[0][1]
    assert passes[0][0] == pytest.approx(0.957, abs=2e-5)
    assert passes[0][1] == pytest.approx(0.96 + 0.25, abs=1e-5)
    assert len(passes) == 2 and start.passes == 2
    assert passes[1][1] == pytest.approx(0.97 + 0.25, abs=1e-5)
    assert start.v_vctrl == pytest.approx(0.955, abs=2e-5)
    assert start.ring_hz == pytest.approx(800e6 * 1.0015, rel=2e-5)
    assert start.ring_charges["xpll.xring.b3_n4"] == pytest.approx(0.96)
    assert start.charges["xpll.xring.b3_n4"] == pytest.approx(0.97)
    assert start.end_charges["xpll.xring.b3_n4"] == pytest.approx(0.97)


def test_run_locked_refuses_vectors_without_its_own(monkeypatch, tmp_path):
    print("checking that a run started in lock must save the vectors it reads ...")
    monkeypatch.setattr(spice, "run", lambda *arguments, **keywords: pytest.fail("the run started"))
    vectors = [vector for vector in loop_lock.VECTORS if vector != "v(xpll.fb)"] + ["v(ph0)"]
    with pytest.raises(loop_lock.LockError, match="v\\(xpll.fb\\)"):
        loop_lock.run_locked(tmp_path, "* includes", 1.8, 12, (0, 1), 0.81, vectors=vectors)
