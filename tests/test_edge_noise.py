"""Converter and divider edge noise tests"""

import math

import numpy as np
import pytest

from sukvane import edge_noise as en

PERIOD = 1.25e-9
VDD = 1.8


def output_wave(time, rising, falling, width=4e-12):
    """Rail-to-rail wave that crosses VDD/2 exactly at each rising and falling time."""
    value = np.zeros_like(time)
    for up, down in zip(rising, falling):
        value += (np.tanh((time - up) / (2 * width)) - np.tanh((time - down) / (2 * width))) / 2
    return VDD * value


def kicked_copy(kicks, first, later, ratio=0.0, drift=0.0, delay=0.35e-9, count=40):
    """Time, input difference and output of a converter whose edges after each kick move by
    first[edge] on the next edge and later[edge] ratio^(m - 1) on the m-th after it, on a delay
    that settles by drift seconds with a 15 ns time constant."""
    time = np.arange(0, count * PERIOD, 1e-12)
    trigger = 0.4 * np.sin(2 * math.pi * time / PERIOD)
    start = np.arange(count) * PERIOD
    edges = {"rise": start + delay, "fall": start + PERIOD / 2 + delay}
    for name, values in edges.items():
        values += drift * np.exp(-values / 15e-9)
        for index, kick in enumerate(kicks):
            after = np.flatnonzero(values > kick)
            values[after[0]] += first[name][index]
            values[after[1:]] += later[name][index] * ratio ** np.arange(after.size - 1)
    return time, trigger, output_wave(time, edges["rise"], edges["fall"])


def known_kicks():
    kicks = np.array([10.1, 13.3, 16.6, 19.9, 23.2, 26.4, 29.7]) * PERIOD
    first = {"rise": np.array([3e-12, -2e-12, 1e-12, 0.5e-12, -4e-12, 2e-12, 0.2e-12]),
             "fall": np.array([-1e-12, 4e-12, 0.0, -2.5e-12, 1e-12, 3e-12, -0.5e-12])}
    later = {"rise": np.array([-1e-12, 0.0, 2e-12, 0.3e-12, -1.5e-12, 0.0, 1e-12]),
             "fall": np.array([0.5e-12, 0.0, -1e-12, 0.0, 2e-12, -0.4e-12, 0.0])}
    return kicks, first, later


def test_edge_reader_recovers_known_shifts():
    print("fitting known first and later shifts on a settling delay, rising and falling apart")
    kicks, first, later = known_kicks()
    time, trigger, output = kicked_copy(kicks, first, later, ratio=0.4, drift=2e-12, delay=0.36e-9)
    delays = en.edge_delays(time, trigger, output, VDD / 2)
    ratio, fits, misfit = en.fit_copies({"copy": (delays, kicks)}, quiet_from=5 * PERIOD)
    assert ratio == pytest.approx(0.4, abs=0.02)
    assert misfit < 0.02e-12
    with pytest.raises(en.EdgeNoiseError):
        en.fit_copies({"copy": (delays, kicks)}, ratios=np.array([0.0, 0.1, 0.2]), quiet_from=5 * PERIOD)
    for edge in en.EDGES:
        assert fits["copy"][edge][:, 0] == pytest.approx(first[edge], abs=0.03e-12)
        assert fits["copy"][edge][:, 1] == pytest.approx(later[edge], abs=0.03e-12)


def test_edge_reader_without_tails():
    print("fitting shifts that leave no tail")
    kicks, first, later = known_kicks()
    zero = {edge: np.zeros(kicks.size) for edge in en.EDGES}
    time, trigger, output = kicked_copy(kicks, first, zero)
    delays = en.edge_delays(time, trigger, output, VDD / 2)
    fits, misfit = en.fit_copy(delays, kicks, 0.0, 5 * PERIOD, 5e-9)
    assert misfit < 1e-27
    for edge in en.EDGES:
        assert fits[edge][:, 0] == pytest.approx(first[edge], abs=0.02e-12)
        assert np.all(np.abs(fits[edge][:, 1]) < 0.02e-12)


def test_edge_reader_fails_on_missing_edges():
    print("checking that a flat output, a kick without quiet edges or kicks out of order fail")
    time = np.arange(0, 10 * PERIOD, 1e-12)
    trigger = np.sin(2 * math.pi * time / PERIOD)
    with pytest.raises(en.EdgeNoiseError):
        en.edge_delays(time, trigger, np.full_like(time, 0.2), VDD / 2)
    kicks, first, later = known_kicks()
    time, trigger, output = kicked_copy(kicks, first, later)
    delays = en.edge_delays(time, trigger, output, VDD / 2)
    with pytest.raises(en.EdgeNoiseError):
        en.fit_copy(delays, kicks, 0.0, 9.5 * PERIOD, 5e-9)
    with pytest.raises(en.EdgeNoiseError):
        en.fit_copy(delays, [39.9 * PERIOD], 0.0, 0.0, 5e-9)
    with pytest.raises(en.EdgeNoiseError):
        en.fit_copy(delays, kicks[::-1], 0.0, 0.0, 5e-9)


def test_white_part_of_a_flat_window():
    print("checking the white part against h0^2 T W S_w and its per-edge rms")
    h0, window, white = 2e4, 0.3e-9, 4e-24
    instant = np.linspace(0, window, 7)
    weight = en.cell_widths(instant, bounds=(-window / 12, window + window / 12))
    weight *= window / weight.sum()
    frequency = np.array([1e4, 1e6, 1e7])
    psd, slow = en.edge_time_psd(np.full(7, h0), weight, np.full(7, white), np.zeros((7, 3)), frequency, PERIOD)
    assert psd == pytest.approx(np.full(3, h0 ** 2 * PERIOD * window * white), rel=1e-9)
    assert np.all(slow == 0)
    rms = en.per_edge_rms(np.full(7, h0), weight, np.full(7, white), PERIOD)
    assert rms == pytest.approx(math.sqrt(white / 2 * window) * h0, rel=1e-6)


def test_white_part_matches_sampled_noise():
    print("checking the one-sided convention against a seeded random current")
    generator = np.random.default_rng(7)
    step, window, white = 1e-12, 0.2e-9, 1e-23
    shape = np.sin(np.pi * np.arange(200) / 200) * 3e4
    samples = generator.normal(0, math.sqrt(white / 2 / step), (20000, 200))
    edges = samples @ shape * step
    psd, _ = en.edge_time_psd(shape, np.full(200, step), np.full(200, white), np.zeros((200, 1)), [1e6], PERIOD)
    assert np.var(edges) == pytest.approx(psd[0] / PERIOD / 2, rel=0.05)
    assert en.per_edge_rms(shape, np.full(200, step), np.full(200, white), PERIOD) ** 2 == pytest.approx(
        np.var(edges), rel=0.05)


def test_flicker_part_and_tail():
    print("checking the flicker part and a geometric tail against their sums")
    frequency = np.array([1e4, 1e6, 5e7])
    sensitivity = np.array([[1e4, 5e3], [-2e4, -1e4]])
    weight = np.array([0.1e-9, 0.2e-9])
    flicker = np.array([[1e-20, 1e-22, 1e-24], [4e-20, 4e-22, 4e-24]])
    white, slow = en.edge_time_psd(sensitivity, weight, np.zeros(2), flicker, frequency, PERIOD, ratio=0.5)

    # The same response written out edge by edge
    columns = np.hstack([sensitivity, sensitivity[:, 1:] * 0.5 ** np.arange(1, 80)])
    theta = 2 * math.pi * frequency * PERIOD
    response = columns @ np.exp(-1j * np.outer(np.arange(columns.shape[1]), theta))
    expected = np.abs(np.sum(weight[:, None] * np.sqrt(flicker) * response, axis=0)) ** 2
    assert slow == pytest.approx(expected, rel=1e-6)
    assert slow[0] == pytest.approx((0.1e-9 * 1e-10 * 2e4 - 0.2e-9 * 2e-10 * 4e4) ** 2, rel=1e-3)
    assert np.all(white == 0)


def test_time_psd_to_jitter():
    print("integrating a flat edge-time PSD over the band")
    frequency = np.logspace(4, math.log10(5e7), 40)
    assert en.integrated(frequency, np.full(40, 1e-33), 800e6) == pytest.approx(math.sqrt(1e-33 * (5e7 - 1e4)),
                                                                                rel=1e-6)


def test_combination_rejects_garbled_input():
    print("checking that mismatched, negative or missing noise fails")
    frequency = np.array([1e4, 1e6])
    good = dict(sensitivity=np.ones((3, 1)), weight=np.ones(3), white=np.ones(3), flicker=np.ones((3, 2)))
    for key, bad in (("weight", np.ones(2)), ("white", -np.ones(3)), ("flicker", np.ones((2, 2))),
                     ("sensitivity", np.full((3, 1), np.nan))):
        arguments = {**good, key: bad}
        with pytest.raises(en.EdgeNoiseError):
            en.edge_time_psd(arguments["sensitivity"], arguments["weight"], arguments["white"],
                             arguments["flicker"], frequency, PERIOD)
    with pytest.raises(en.EdgeNoiseError):
        en.edge_time_psd(good["sensitivity"], good["weight"], good["white"], good["flicker"], frequency, PERIOD,
                         ratio=1.0)


def test_cell_widths():
    print("checking the time each instant stands for")
    assert en.cell_widths([0.0, 1.0, 3.0], span=4.0) == pytest.approx([1.0, 1.5, 1.5])
    assert en.cell_widths([3.0, 0.0, 1.0], span=4.0) == pytest.approx([1.5, 1.0, 1.5])
    assert en.cell_widths([0.0, 1.0, 3.0], bounds=(-1.0, 3.5)) == pytest.approx([1.5, 1.5, 1.5])
    with pytest.raises(en.EdgeNoiseError):
        en.cell_widths([0.0, 0.0, 1.0])
    with pytest.raises(en.EdgeNoiseError):
        en.cell_widths([0.0, 1.0], bounds=(0.5, 2.0))


def test_doubled_kick_check():
    print("checking the doubled kick's error in both orders")
    assert en.doubled_error([1.0, 0.5], [1.3, 0.5], 3.0) == pytest.approx(0.1)
    assert en.doubled_error([1.0, 0.5], [1.0, 0.2], 3.0) == pytest.approx(0.1)
    assert en.check_linearity([0.05, 0.1]) == pytest.approx(0.1)
    assert en.check_linearity([0.1, 0.05]) == pytest.approx(0.1)
    for errors in ([0.05, 0.2], [0.2, 0.05], []):
        with pytest.raises(en.EdgeNoiseError):
            en.check_linearity(errors)
    with pytest.raises(en.EdgeNoiseError):
        en.doubled_error([1.0], [1.0], 0.0)
    with pytest.raises(en.EdgeNoiseError):
        en.doubled_error([1.0, 2.0], [1.0], 3.0)


def test_largest_share_in_both_orders():
    print("picking the largest node's share whichever comes first")
    for share in ({"ap": 0.3, "out": 0.7}, {"out": 0.7, "ap": 0.3}):
        block = en.BlockNoise("converter", "rise", np.ones(2), 8e8, np.ones(2), np.ones(2), share, 1.0, 1.0, 0.0)
        assert en.largest_share(block) == ("out", 0.7)


def test_noise_table_split():
    print("splitting a device table by copy")
    frequency = np.array([1e3, 1e6])
    data = {"frequency": frequency,
            "onoise.m.xa_0.msky130_fd_pr__nfet_01v8": np.array([3.0, 1.0]),
            "onoise.m.xa_0.msky130_fd_pr__nfet_01v8.id": np.array([1.0, 1.0]),
            "onoise.m.xa_1.msky130_fd_pr__nfet_01v8": np.array([4.0, 2.0]),
            "onoise.m.xa_1.msky130_fd_pr__nfet_01v8.1overf": np.array([4.0, 0.0]),
            "onoise_r.xr_1.x0.rbody": np.array([0.0, 2.0]),
            "onoise_r.xr_1.x0.rbody_thermal": np.array([0.0, 2.0])}
    data["onoise_spectrum"] = np.sqrt(np.array([9 + 16, 1 + 4 + 4]))
    sweep, psd = en.split_table(data, 2)
    assert sweep == pytest.approx(frequency)
    assert psd[0] == pytest.approx([9, 1])
    assert psd[1] == pytest.approx([16, 8])
    data["onoise_spectrum"] = data["onoise_spectrum"] * 2
    with pytest.raises(en.EdgeNoiseError):
        en.split_table(data, 2)
    with pytest.raises(en.EdgeNoiseError):
        en.split_table({"frequency": frequency}, 2)


def test_subcircuit_nodes(tmp_path):
    print("finding a subcircuit's internal nodes and failing on a garbled one")
    nodes = en.internal_nodes(en.CONVERTER, "phase_buf")
    for node in ("fp", "ap", "bp", "cp", "dp", "pdb"):
        assert node in nodes
    for port in ("vdd", "vss", "inp", "inn", "out", "nbias", "pd"):
        assert port not in nodes
    assert {"y3", "s3", "o3"} <= set(en.internal_nodes(en.DIVIDER, "div678"))
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt phase_buf vdd vss out\nXa out vdd vss vss sky130_fd_pr__nfet_01v8 w=1\n")
    with pytest.raises(en.EdgeNoiseError):
        en.internal_nodes(garbled, "phase_buf")
    with pytest.raises(en.EdgeNoiseError):
        en.internal_nodes(tmp_path / "missing.spice", "phase_buf")


def test_frozen_deck_needs_every_voltage():
    print("checking that a frozen copy without a node's voltage fails")
    ports, _ = en.subcircuit(en.CONVERTER, "phase_buf")
    nodes = [node for node in ports if node not in en.SUPPLIES] + en.internal_nodes(en.CONVERTER, "phase_buf")
    point = {node: 0.9 for node in nodes}
    deck = en.frozen_deck("* models", VDD, en.CONVERTER, "phase_buf", [point, point], ["ap"], "test")
    assert "bsum_ap sum_ap 0 v=v(sense_ap_0)+v(sense_ap_1)" in deck
    assert "Xi1pn_1 bp_1 ap_1 gp_1 vss" in deck
    del point["ap"]
    with pytest.raises(en.EdgeNoiseError):
        en.frozen_deck("* models", VDD, en.CONVERTER, "phase_buf", [point], ["ap"], "test")


def test_schedule_spreads_every_node():
    print("checking that every node's kicks spread over its converter's cycle")
    nodes = en.converter_nodes()
    copies, _ = en.converter_copies()
    kicks = en.converter_schedule(PERIOD, nodes, copies)
    offsets = {copy: en.input_offset(inp) for copy, inp, _ in copies}
    for node in nodes:
        phases = sorted(((start - en.SETTLE) / PERIOD - offsets[copy]) % 1.0
                        for copy, name, start, _, doubled in kicks if name == node and not doubled)
        assert len(phases) == en.CONVERTER_PHASES
        assert np.min(np.diff(phases + [phases[0] + 1])) > 0.5 / en.CONVERTER_PHASES
    for copy, node, start, _, doubled in kicks:
        if doubled:
            before = [kick for kick in kicks if kick[0] == copy and kick[2] < start][-1]
            assert before[1] == node and not before[4]
            assert (start - before[2]) / PERIOD == pytest.approx(en.SLOT_CYCLES)
    assert sum(1 for kick in kicks if kick[4]) == len(en.DOUBLED_NODES)


def divider_waves(ratio, count=40, delay=140e-12):
    """Clock and fb of a divider that counts ratio clock edges, fb rising delay after its edge."""
    time = np.arange(0, count * PERIOD, 1e-12)
    rising = np.arange(count) * PERIOD + PERIOD / 2
    clock = output_wave(time, rising, rising + PERIOD / 2)
    up = rising[2::ratio] + delay
    fb = output_wave(time, up, up + ratio * PERIOD / 2)
    return {"time": time, "v(clk_0)": clock, "v(fb_0)": fb}


def test_divider_timing():
    print("reading the divider's count and delay, and failing on another count or a missing net")
    clock, output, index, delay = en.divider_timing(divider_waves(8), VDD, PERIOD)
    assert np.all(np.diff(index) == 8)
    assert delay == pytest.approx(np.full(delay.size, 140e-12), abs=1e-13)
    with pytest.raises(en.EdgeNoiseError):
        en.divider_timing(divider_waves(7), VDD, PERIOD)
    with pytest.raises(en.EdgeNoiseError):
        en.divider_timing(divider_waves(8, delay=0.7 * PERIOD), VDD, PERIOD)
    waves = divider_waves(8)
    del waves["v(fb_0)"]
    with pytest.raises(en.EdgeNoiseError):
        en.divider_timing(waves, VDD, PERIOD)


def test_converter_reader_needs_every_output():
    print("checking that a transient without a converter's output fails")
    copies, _ = en.converter_copies()
    kicks = en.converter_schedule(PERIOD, en.converter_nodes(), copies)
    time = np.arange(0, 20 * PERIOD, 1e-12)
    data = {"time": time, "v(p1)": np.sin(2 * math.pi * time / PERIOD), "v(n1)": -np.sin(2 * math.pi * time / PERIOD)}
    with pytest.raises(en.EdgeNoiseError):
        en.read_converter(data, kicks, VDD, en.SETTLE)


def test_noise_table_needs_copy_names():
    print("checking that a device of no copy fails")
    frequency = np.array([1e3, 1e6])
    data = {"frequency": frequency, "onoise.m.xa.msky130_fd_pr__nfet_01v8": np.ones(2),
            "onoise.m.xa.msky130_fd_pr__nfet_01v8.id": np.ones(2), "onoise_spectrum": np.ones(2)}
    with pytest.raises(en.EdgeNoiseError):
        en.split_table(data, 1)
