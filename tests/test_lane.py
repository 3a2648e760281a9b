"""Lane figure tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sukvane import lane
from sukvane.benches import lane as bench
from sukvane.benches.phases import RING_INPUTS
from sukvane.measure import MeasureError
from sukvane.phases import PHASES, TARGET_PERIOD

PS = 1e-12
NS = 1e-9
VDD = 1.8
START = 5 * NS
STOP = 16 * NS
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def time_grid(stop=STOP):
    """5 ps steps, with 1 ps steps from 7 to 8 ns so that a plain mean of the samples reads wrong."""
    steps = np.unique(np.concatenate([np.arange(0, round(stop / PS), 5), np.arange(7000, 8000)]))
    return steps * PS


def clock(time, rises, falls, rise_edge, fall_edge, low, high):
    """A clock from low to high whose linear edges, each a full swing long, are centred on the edge times."""
    events = sorted([(edge, "rise") for edge in rises] + [(edge, "fall") for edge in falls])
    points_t, points_v = [0.0], [low]
    for centre, kind in events:
        length = rise_edge if kind == "rise" else fall_edge
        start, end = (low, high) if kind == "rise" else (high, low)
        points_t += [centre - length / 2, centre + length / 2]
        points_v += [start, end]
    return np.interp(time, points_t, points_v)


def lanes(stop=STOP, rise_edges=None, fall_edges=None, rise_delays=None, fall_delays=None, shifts=None,
          current_ma=2.0, charge_fc=500.0):
    """Pins, ring crossings and buffer current of eight lanes at 800 MHz.

    Edges are full-swing lengths in ps by phase (200 rising and 150 falling unless given), delays
    from the ring's crossing in ps (300 unless given), shifts of the ring's crossings in ps. The
    current is current_ma with a triangular pulse of charge_fc at every ph0 rise."""
    rise_edges, fall_edges = rise_edges or {}, fall_edges or {}
    rise_delays, fall_delays, shifts = rise_delays or {}, fall_delays or {}, shifts or {}
    time = time_grid(stop)
    cycles = np.arange(int(stop / TARGET_PERIOD) + 1)
    pins, rings = [], []
    for phase in range(PHASES):
        ring_rises = TARGET_PERIOD * (cycles + phase / PHASES) + shifts.get(phase, 0) * PS
        ring_falls = ring_rises + TARGET_PERIOD / 2
        rings.append(clock(time, ring_rises, ring_falls, 100 * PS, 100 * PS, -0.3, 0.3))
        pins.append(clock(time, ring_rises + rise_delays.get(phase, 300) * PS,
                          ring_falls + fall_delays.get(phase, 300) * PS,
                          rise_edges.get(phase, 200) * PS, fall_edges.get(phase, 150) * PS, 0.0, VDD))

    # Pulses at ph0's rises, 100 ps wide
    pulse = np.zeros(time.size)
    for centre in TARGET_PERIOD * cycles + rise_delays.get(0, 300) * PS:
        pulse += np.clip(1 - np.abs(time - centre) / (50 * PS), 0, None)
    current = current_ma * 1e-3 + pulse * charge_fc * 1e-15 / (50 * PS)
    return time, pins, rings, current


def figures(**options):
    time, pins, rings, current = lanes(**options)
    return lane.lane_figures(time, pins, rings, current, VDD, START)


def data_file(**options):
    """The deck's wrdata columns for lanes(**options)."""
    time, pins, rings, current = lanes(**options)
    data = {"time": time}
    for phase in range(PHASES):
        data[f"v(pin{phase})"] = pins[phase]
    for stage in range(1, 5):
        data[f"v(p{stage})"] = rings[stage - 1] / 2 + 1.3
        data[f"v(n{stage})"] = -rings[stage - 1] / 2 + 1.3
    data["i(vbufsupply)"] = -current
    return data


def write_wrdata(path, data):
    names = list(data)
    np.savetxt(path, np.column_stack([data[name] for name in names]), fmt="%.12e",
               header=" ".join(names), comments="")


# transition times

@pytest.mark.parametrize("rise_edge, fall_edge", [(200, 150), (400, 150), (150, 300)])
def test_known_transition_times(rise_edge, fall_edge):
    print(f"measuring full-swing edges of {rise_edge} ps rising and {fall_edge} ps falling")
    result = figures(rise_edges=dict.fromkeys(range(PHASES), rise_edge),
                     fall_edges=dict.fromkeys(range(PHASES), fall_edge))
    assert result.rise_ps == pytest.approx([0.6 * rise_edge] * PHASES, abs=0.2)
    assert result.fall_ps == pytest.approx([0.6 * fall_edge] * PHASES, abs=0.2)
    assert result.rise_max_ps == pytest.approx(0.6 * rise_edge, abs=0.2)
    assert result.fall_max_ps == pytest.approx(0.6 * fall_edge, abs=0.2)


@pytest.mark.parametrize("slow, fast", [(2, 6), (6, 2)])
def test_worst_transition_is_picked_in_both_orders(slow, fast):
    print(f"measuring ph{slow} slower and ph{fast} faster on both edges")
    result = figures(rise_edges={slow: 250, fast: 180}, fall_edges={slow: 230, fast: 120})
    assert result.rise_max_ps == pytest.approx(150, abs=0.2)
    assert result.fall_max_ps == pytest.approx(138, abs=0.2)
    assert result.rise_ps[slow] == pytest.approx(150, abs=0.2)
    assert result.fall_ps[fast] == pytest.approx(72, abs=0.2)


def test_rising_and_falling_edges_are_not_swapped():
    print("measuring a lane with a slow rise and a fast fall")
    result = figures(rise_edges={3: 300}, fall_edges={3: 100})
    assert result.rise_ps[3] == pytest.approx(180, abs=0.2)
    assert result.fall_ps[3] == pytest.approx(60, abs=0.2)


def test_edge_cut_by_the_end_is_left_out():
    print("measuring a run that ends between 50 and 80% of ph0's last rise")
    time, pins, _, _ = lanes()
    kept = time <= 15.32 * NS
    assert lane.transition_times(time[kept], pins[0][kept], VDD, START) == \
        pytest.approx((120 * PS, 90 * PS), abs=0.2 * PS)


def test_runt_edge_fails():
    print("measuring a lane whose pulse stops at 70% once")
    time, pins, rings, current = lanes()
    runt = (time > 9.7 * NS) & (time < 10.6 * NS)
    pins[5][runt] = np.minimum(pins[5][runt], 0.7 * VDD)
    with pytest.raises(MeasureError):
        lane.lane_figures(time, pins, rings, current, VDD, START)


# delays and spacing

@pytest.mark.parametrize("delay", [150, 300, 600])
def test_known_delay_has_no_spread(delay):
    print(f"measuring every lane {delay} ps behind the ring")
    result = figures(rise_delays=dict.fromkeys(range(PHASES), delay), fall_delays=dict.fromkeys(range(PHASES), delay))
    assert result.delay_rise_ps == pytest.approx([delay] * PHASES, abs=0.1)
    assert result.delay_fall_ps == pytest.approx([delay] * PHASES, abs=0.1)
    assert result.delay_spread_rise_ps < 0.1
    assert result.spacing_error_ps < 0.1


@pytest.mark.parametrize("early, late", [(1, 5), (5, 1)])
def test_delay_spread_in_both_orders(early, late):
    print(f"measuring ph{early} early and ph{late} late on rising edges, ph{late} late on falling edges")
    result = figures(rise_delays={early: 294, late: 304}, fall_delays={late: 307})
    assert result.delay_spread_rise_ps == pytest.approx(10, abs=0.1)
    assert result.delay_spread_fall_ps == pytest.approx(7, abs=0.1)
    assert result.spacing_error_ps == pytest.approx(6, abs=0.1)


def test_delay_is_read_from_each_phase_own_ring_crossing():
    print("measuring lanes behind a ring whose ph3 crossing is 8 ps late, with no delay spread")
    result = figures(shifts={3: 8})
    assert result.delay_spread_rise_ps < 0.1
    assert result.spacing_error_ps == pytest.approx(8, abs=0.1)


def test_inverted_lane_is_not_passed():
    print("measuring a lane whose pin is the complement of its phase")
    time, pins, rings, current = lanes()
    pins[4] = VDD - pins[4]
    try:
        result = lane.lane_figures(time, pins, rings, current, VDD, START)
    except MeasureError:
        return
    assert result.delay_spread_rise_ps > 500


def test_late_falls_move_the_duty():
    print("measuring ph6 with its falls 25 ps later than its rises")
    result = figures(fall_delays={6: 325})
    assert result.duty_max_pct == pytest.approx(52, abs=0.01)
    assert result.duty_min_pct == pytest.approx(50, abs=0.01)


# supply current

@pytest.mark.parametrize("current_ma, charge_fc", [(2.0, 500.0), (4.0, 500.0), (2.0, 1000.0)])
def test_known_supply_current(current_ma, charge_fc):
    print(f"measuring {current_ma} mA with {charge_fc} fC a cycle")
    result = figures(current_ma=current_ma, charge_fc=charge_fc)
    assert result.supply_current_a == pytest.approx(current_ma * 1e-3 + charge_fc * 1e-15 / TARGET_PERIOD, rel=1e-3)


def test_current_window_outside_the_run_fails():
    time, _, _, current = lanes()
    with pytest.raises(MeasureError):
        lane.supply_current(time, current, 10 * NS, 20 * NS)


# garbled input

def seven_pins(pins, rings):
    del pins[7]


def nan_pin(pins, rings):
    pins[2][100] = np.nan


def short_ring(pins, rings):
    rings[1] = rings[1][:-5]


def flat_ring(pins, rings):
    rings[6] = np.zeros_like(rings[6])


@pytest.mark.parametrize("garble", [seven_pins, nan_pin, short_ring, flat_ring])
def test_garbled_input_fails(garble):
    print(f"measuring lanes with {garble.__name__.replace('_', ' ')}")
    time, pins, rings, current = lanes()
    garble(pins, rings)
    with pytest.raises(MeasureError):
        lane.lane_figures(time, pins, rings, current, VDD, START)


def test_too_few_cycles_fail():
    print("measuring a run that ends 3 ns after the start")
    time, pins, rings, current = lanes(stop=8 * NS)
    with pytest.raises(MeasureError):
        lane.lane_figures(time, pins, rings, current, VDD, START)


# analysis time

def test_known_analysis_time():
    text = (CASES / "lane_run.log").read_text()
    assert lane.analysis_seconds(text) == pytest.approx(63.0014)


@pytest.mark.parametrize("text", ["No. of Data Rows : 2414\n",
                                  "Total analysis time (seconds) = many\n",
                                  "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n",
                                  "Total analysis time (seconds) = -3\n",
                                  "Total analysis time (seconds) = nan\n"])
def test_missing_or_garbled_analysis_time_fails(text):
    print(f"reading a log of {text!r}")
    with pytest.raises(MeasureError):
        lane.analysis_seconds(text)


# bench

def bench_folder(tmp_path, monkeypatch, log=True, **options):
    write_wrdata(tmp_path / "lane.txt", data_file(**options))
    if log:
        (tmp_path / "run.log").write_text((CASES / "lane_run.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    print("running the bench on written waveforms")
    bench_folder(tmp_path, monkeypatch, rise_edges={2: 250}, fall_delays={6: 325}, rise_delays={1: 310})
    bench.main()
    lines = capsys.readouterr().out.splitlines()
    assert "reading the eight lanes at the sampler pins" in lines
    assert lines[-15].startswith("rise times (ps): 120.0")
    assert lines[-11:] == ["rise_max_ps = 150.000", "fall_max_ps = 90.000", "duty_min_pct = 49.200",
                           "duty_max_pct = 52.000", "delay_spread_rise_ps = 10.000",
                           "delay_spread_fall_ps = 25.000", "spacing_error_ps = 10.000",
                           "frequency_mhz = 800.00", "buffer_current_ma = 2.400",
                           "buffer_power_mw = 4.320", "cpu_min = 1.05"]


@pytest.mark.parametrize("missing", ["v(pin7)", "v(n2)", "i(vbufsupply)"])
def test_bench_needs_every_vector(tmp_path, monkeypatch, missing):
    print(f"running the bench on a file without {missing}")
    bench_folder(tmp_path, monkeypatch)
    data = data_file()
    del data[missing]
    write_wrdata(tmp_path / "lane.txt", data)
    result = subprocess.run([sys.executable, "-m", "sukvane.benches.lane"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert missing in result.stderr


def test_bench_fails_without_its_log(tmp_path, monkeypatch):
    print("running the bench without the deck's log")
    bench_folder(tmp_path, monkeypatch, log=False)
    result = subprocess.run([sys.executable, "-m", "sukvane.benches.lane"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "run.log" in result.stderr


def test_bench_fails_on_a_garbled_log(tmp_path, monkeypatch):
    print("running the bench on a log without its analysis time")
    bench_folder(tmp_path, monkeypatch)
    (tmp_path / "run.log").write_text((CASES / "lane_run.log").read_text().replace("63.0014", "6x.0014"))
    result = subprocess.run([sys.executable, "-m", "sukvane.benches.lane"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "analysis time" in result.stderr


def test_bench_fails_on_current_into_the_supply(tmp_path, monkeypatch):
    print("running the bench on buffers that return current")
    bench_folder(tmp_path, monkeypatch, current_ma=-2.0, charge_fc=0.0)
    result = subprocess.run([sys.executable, "-m", "sukvane.benches.lane"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
