"""Ring bias sensitivity and noise share tests"""

import math

import numpy as np
import pytest

from sukvane import bias_chain, ring_netlist, spice

PERIOD = 1.25e-9
GAINS = {"vbf": 1.2e9, "vbn": 2.0e9, "vbp": -0.8e9}
LEVELS = {"vbf": 0.70, "vbn": 0.85, "vbp": 0.86}
MOSFET = "onoise.m.xctrl.xndiode.msky130_fd_pr__nfet_01v8"
PFET = "onoise.m.xring.x3.msky130_fd_pr__pfet_01v8_lvt"
BODY = "onoise_r.xctrl.xrfh.x0.rbody"
HEAD = "onoise_r.xctrl.xrfh.x0.rhead"


def stepped_waveform(plan, gains, moved=None, drift_hz=0.3e6, samples=100):
    """Differential sine whose frequency follows each node's offset through its gain, with a
    linear drift, and the ring-side node waveforms with their switching ripple."""
    moved = moved or {}
    time = np.arange(0, plan.stop + 2 * PERIOD, PERIOD / samples)
    frequency = 1 / PERIOD + drift_hz * time / plan.stop
    nodes = {}
    for node, (on, off) in zip(plan.nodes, plan.steps()):
        held = (time >= on) & (time < off)
        change = moved.get(node, plan.offset_v)
        frequency = frequency + np.where(held, gains[node] * plan.offset_v, 0.0)
        ripple = 2e-3 * np.sin(2 * math.pi * time / PERIOD * 2)
        nodes[node] = LEVELS[node] + np.where(held, change, 0.0) + ripple
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    return time, 0.4 * np.sin(phase), nodes


@pytest.mark.parametrize("nodes", [("vbn", "vbp"), ("vbp", "vbn"), ("vbf", "vbn", "vbp")])
def test_gains_from_known_steps(nodes):
    print(f"reading known frequency steps of {', '.join(nodes)}")
    plan = bias_chain.StepPlan(nodes, PERIOD)
    time, difference, levels = stepped_waveform(plan, GAINS)
    result = bias_chain.read_sensitivities(time, difference, levels, plan)
    for node in nodes:
        assert result.gains[node] == pytest.approx(GAINS[node], rel=0.01)
        assert result.offsets_v[node] == pytest.approx(5e-3, rel=0.01)
    assert result.frequency_hz == pytest.approx(1 / PERIOD, rel=1e-3)
    bias_chain.check_signs(result.gains)


def test_gain_divides_by_the_measured_change():
    print("a node that moves 10% less than planned gives a larger gain")
    plan = bias_chain.StepPlan(("vbn", "vbp"), PERIOD)
    time, difference, levels = stepped_waveform(plan, GAINS, moved={"vbn": 4.5e-3})
    result = bias_chain.read_sensitivities(time, difference, levels, plan)
    assert result.gains["vbn"] == pytest.approx(GAINS["vbn"] / 0.9, rel=0.01)


def test_step_that_misses_the_ring_fails():
    print("a node that moves half or twice its offset must fail")
    plan = bias_chain.StepPlan(("vbn", "vbp"), PERIOD)
    for moved in (2.5e-3, 10e-3):
        time, difference, levels = stepped_waveform(plan, GAINS, moved={"vbp": moved})
        with pytest.raises(bias_chain.BiasError):
            bias_chain.read_sensitivities(time, difference, levels, plan)


def test_implausible_sign_fails():
    print("vbp that raises the frequency, or vbn that lowers it, must fail")
    plan = bias_chain.StepPlan(("vbn", "vbp"), PERIOD)
    for swapped in ({"vbn": 2e9, "vbp": 0.8e9}, {"vbn": -2e9, "vbp": -0.8e9}):
        time, difference, levels = stepped_waveform(plan, swapped)
        result = bias_chain.read_sensitivities(time, difference, levels, plan)
        with pytest.raises(bias_chain.BiasError):
            bias_chain.check_signs(result.gains)
    with pytest.raises(bias_chain.BiasError):
        bias_chain.check_signs({"vbn": 0.0})
    with pytest.raises(bias_chain.BiasError):
        bias_chain.check_signs({"vbx": 1e9})


def test_too_few_periods_fail():
    print("a stalled ring or a short transient must fail")
    plan = bias_chain.StepPlan(("vbn", "vbp"), PERIOD)
    time, difference, levels = stepped_waveform(plan, GAINS)
    stalled = difference.copy()
    low, high = plan.offsets()[1]
    stalled[(time > low - PERIOD) & (time < high + PERIOD)] = -0.4
    with pytest.raises(bias_chain.BiasError):
        bias_chain.read_sensitivities(time, stalled, levels, plan)
    short = time < plan.stop - 3 * PERIOD
    with pytest.raises(bias_chain.BiasError):
        bias_chain.read_sensitivities(time[short], difference[short],
                                      {node: value[short] for node, value in levels.items()}, plan)
    slow = bias_chain.StepPlan(("vbn", "vbp"), PERIOD / 1.5)
    with pytest.raises(bias_chain.BiasError):
        bias_chain.read_sensitivities(time, difference, levels, slow)


def test_plan_keeps_windows_apart():
    print("checking the step plan's windows")
    plan = bias_chain.StepPlan(("vbf", "vbn", "vbp"), PERIOD)
    baselines, offsets, steps = plan.baselines(), plan.offsets(), plan.steps()
    assert len(baselines) == 4 and len(offsets) == 3
    for index, (on, off) in enumerate(steps):
        assert baselines[index][1] <= on < offsets[index][0] - 4 * PERIOD
        assert offsets[index][1] <= off < baselines[index + 1][0] - 4 * PERIOD
    assert plan.stop == baselines[-1][1]


def write_table(path, values, total_scale=1.0, extra=None):
    """Device table at 1 kHz to 10 MHz with each device's total PSD at every frequency."""
    frequency = np.logspace(3, 7, 13)
    columns = {"frequency": frequency}
    total = np.zeros_like(frequency)
    for name, psd in values.items():
        columns[name] = np.full_like(frequency, math.sqrt(psd))
        total += psd
        part = ".1overf" if name.startswith("onoise.m") else "_thermal"
        columns[name + part] = np.full_like(frequency, math.sqrt(psd * 0.7))
    columns["inoise_spectrum"] = np.full_like(frequency, 1e-9)
    columns["onoise_spectrum"] = np.sqrt(total * total_scale)
    columns.update(extra or {})
    lines = [" ".join(columns)]
    lines += [" ".join(f"{columns[name][row]:.9e}" for name in columns) for row in range(frequency.size)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("largest", [MOSFET, PFET])
def test_shares_rank_devices_and_join_resistor_parts(tmp_path, largest):
    print(f"reading a device table whose largest device is {largest}")
    other = PFET if largest == MOSFET else MOSFET
    values = {largest: 6e4, other: 1e4, BODY: 2e4, HEAD: 1e4}
    path = write_table(tmp_path / "table.txt", values)
    shares = bias_chain.device_shares(*bias_chain.read_table(path), 1e6)
    names = [name for name, _ in shares]
    assert names[0] == bias_chain.device_name(*bias_chain.DEVICE.match(largest).groups())
    assert names[1] == "xctrl.xrfh"
    assert dict(shares)["xctrl.xrfh"] == pytest.approx(0.3, rel=1e-6)
    assert dict(shares)[names[0]] == pytest.approx(0.6, rel=1e-6)
    assert set(names) == {"xctrl.xndiode", "xring.x3", "xctrl.xrfh"}


def test_shares_stop_at_the_cover(tmp_path):
    print("shares stop once they cover 99%")
    values = {MOSFET: 0.9, PFET: 0.095, BODY: 0.004, "onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8": 0.001}
    path = write_table(tmp_path / "table.txt", values)
    shares = bias_chain.device_shares(*bias_chain.read_table(path), 1e6)
    assert [name for name, _ in shares] == ["xctrl.xndiode", "xring.x3"]


def test_garbled_or_missing_table_fails(tmp_path):
    print("a garbled column, a missing total or a sum off the total must fail")
    values = {MOSFET: 6e4, PFET: 4e4}
    garbled = write_table(tmp_path / "garbled.txt", values, extra={"onoise.q": np.full(13, 1.0)})
    with pytest.raises(bias_chain.BiasError):
        bias_chain.read_table(garbled)
    off = write_table(tmp_path / "off.txt", values, total_scale=1.1)
    with pytest.raises(bias_chain.BiasError):
        bias_chain.device_shares(*bias_chain.read_table(off), 1e6)
    path = write_table(tmp_path / "no_total.txt", values)
    lines = path.read_text().splitlines()
    keep = [index for index, name in enumerate(lines[0].split()) if name != "onoise_spectrum"]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    with pytest.raises(bias_chain.BiasError):
        bias_chain.read_table(path)
    text = write_table(tmp_path / "bad.txt", values).read_text().replace("e+02", "e+0x", 1)
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(spice.SpiceError):
        bias_chain.read_table(tmp_path / "bad.txt")
    with pytest.raises(spice.SpiceError):
        bias_chain.read_table(tmp_path / "absent.txt")
    with pytest.raises(bias_chain.BiasError):
        bias_chain.device_shares(*bias_chain.read_table(write_table(tmp_path / "ok.txt", values)), 1e8)


def test_gain_format():
    print("formatting gains")
    assert bias_chain.format_gain(2.1234e9) == "2.12e9"
    assert bias_chain.format_gain(-8.1e8) == "-8.10e8"


def test_step_deck_feeds_each_node_through_its_source():
    print("checking the stepped oscillator deck on the current ring")
    nodes = ring_netlist.bias_nodes()
    plan = bias_chain.StepPlan(nodes, PERIOD)
    text, columns = bias_chain.step_deck("* includes", 1.8, 12, 0.812, plan, 27)
    assert columns == {node: f"v({node}_ring)" for node in nodes}
    assert f"xring vdd vss {' '.join(f'{node}_ring' for node in nodes)} band0" in text
    assert f"xctrl vdd vss pd nbias vctrl {' '.join(nodes)} vco_ctrl" in text
    (on, off), *_ = plan.steps()
    assert "vstep_vbn vbn_ring vbn pwl(" in text
    assert f"vstep_{nodes[0]} {nodes[0]}_ring {nodes[0]} pwl(0.000000e+00 0 {on:.6e} 0 {on + bias_chain.STEP_RISE:.6e} 0.005" in text
    assert "vtune vctrl 0 dc 0.8120 ac 1" in text and "xsource" not in text
    assert ".options method=trap" in text
    assert f"tran {PERIOD / 50:.4e} " in text
    assert f"wrdata bias_steps.txt v(p1) v(n1) {' '.join(f'v({node}_ring)' for node in nodes)}" in text
