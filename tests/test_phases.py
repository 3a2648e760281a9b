"""Phase spacing and duty tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sukvane import spice
from sukvane.benches import phases as bench
from sukvane.measure import MeasureError
from sukvane.phases import PHASES, TARGET_PERIOD, phase_figures

PS = 1e-12
NS = 1e-9
VDD = 1.8
ROOT = Path(__file__).resolve().parents[1]


def train(period=TARGET_PERIOD, cycles=6, shifts=None, duties=None):
    """Rising and falling edges of eight phases, with shifts in ps and duties in percent by phase."""
    shifts, duties = shifts or {}, duties or {}
    count = np.arange(cycles)
    rises, falls = [], []
    for phase in range(PHASES):
        rise = period * (1 + count + phase / PHASES) + shifts.get(phase, 0) * PS
        rises.append(rise)
        falls.append(rise + period * duties.get(phase, 50) / 100)
    return rises, falls


def clock(time, rises, falls, edge, low, high):
    """A clock from low to high with linear edges centred on its edge times."""
    edges = np.sort(np.concatenate([rises, falls]))
    points_t, points_v, value = [0.0], [low], low
    for centre in edges:
        points_t += [centre - edge / 2, centre + edge / 2]
        points_v += [value, low + high - value]
        value = low + high - value
    return np.interp(time, points_t, points_v)


def waveforms(stop=16 * NS, step=5 * PS, edge=40 * PS, shifts=None, duties=None, ring_shifts=None):
    """Sampled phases of a train and the ring nodes behind them, each shifted by its own ps."""
    cycles = int(stop / TARGET_PERIOD) - 1
    rises, falls = train(cycles=cycles, shifts=shifts, duties=duties)
    time = np.arange(0, stop, step)
    data = {"time": time}
    for phase in range(PHASES):
        data[f"v(ph{phase})"] = clock(time, rises[phase], falls[phase], edge, 0.0, VDD)

    # Ring stage k crosses upwards with phase k - 1 and downwards with phase k + 3
    ring_rises, _ = train(cycles=cycles, shifts=ring_shifts)
    for stage in range(1, 5):
        up, down = ring_rises[stage - 1], ring_rises[stage + 3]
        data[f"v(p{stage})"] = clock(time, up, down, 3 * edge, 1.0, 1.6)
        data[f"v(n{stage})"] = clock(time, up, down, 3 * edge, 1.6, 1.0)
    return data


def write_wrdata(path, data):
    names = list(data)
    np.savetxt(path, np.column_stack([data[name] for name in names]), fmt="%.12e",
               header=" ".join(names), comments="")


# spacing

def test_ideal_train_has_no_error():
    print("measuring an ideal train at 800 MHz")
    result = phase_figures(*train())
    assert result.spacing_error_ps < 0.01
    assert result.spacings_ps == pytest.approx([156.25] * PHASES, abs=0.01)
    assert result.duty_pct == pytest.approx([50] * PHASES, abs=0.01)
    assert result.frequency_hz == pytest.approx(800e6, rel=1e-9)


@pytest.mark.parametrize("shifts", [{3: 3}, {5: -3}, {0: 3}, {7: -3}])
def test_one_shifted_phase_is_found(shifts):
    print(f"measuring a train with shifts {shifts} ps")
    result = phase_figures(*train(shifts=shifts))
    assert result.spacing_error_ps == pytest.approx(3, abs=0.01)
    assert result.duty_pct == pytest.approx([50] * PHASES, abs=0.01)


@pytest.mark.parametrize("shifts", [{3: 3, 6: -5}, {3: 5, 6: -3}, {2: -5, 4: 3}, {2: -3, 4: 5}])
def test_larger_of_two_errors_is_reported(shifts):
    print(f"measuring a train with shifts {shifts} ps")
    assert phase_figures(*train(shifts=shifts)).spacing_error_ps == pytest.approx(5, abs=0.01)


def test_spacing_is_scaled_to_the_target_period():
    print("measuring an ideal train at 790 MHz")
    result = phase_figures(*train(period=1 / 790e6))
    assert result.spacing_error_ps < 0.01
    assert result.frequency_hz == pytest.approx(790e6, rel=1e-9)


def test_ph0_at_half_the_rate_fails():
    print("measuring a train whose ph0 runs at 400 MHz")
    rises, falls = train(cycles=12)
    rises[0], falls[0] = rises[0][::2], rises[0][::2] + TARGET_PERIOD
    with pytest.raises(MeasureError):
        phase_figures(rises, falls)


# duty

def test_one_long_duty_sets_the_maximum():
    print("measuring a train with ph4 at 52 %")
    result = phase_figures(*train(duties={4: 52.0}))
    assert result.duty_max_pct == pytest.approx(52.0, abs=0.01)
    assert result.duty_min_pct == pytest.approx(50.0, abs=0.01)
    assert result.duty_pct[4] == pytest.approx(52.0, abs=0.01)


def test_duty_minimum_and_maximum():
    print("measuring a train with ph1 at 47.5 % and ph6 at 51 %")
    result = phase_figures(*train(duties={1: 47.5, 6: 51.0}))
    assert result.duty_min_pct == pytest.approx(47.5, abs=0.01)
    assert result.duty_max_pct == pytest.approx(51.0, abs=0.01)
    assert result.spacing_error_ps < 0.01


def test_swapped_edges_give_the_complementary_duty():
    print("measuring a 52 % train with falls given as rises")
    rises, falls = train(duties={phase: 52.0 for phase in range(PHASES)})
    result = phase_figures(falls, rises)
    assert result.duty_min_pct == pytest.approx(48.0, abs=0.01)
    assert result.duty_max_pct == pytest.approx(48.0, abs=0.01)


def test_one_phase_with_swapped_edges_is_not_passed():
    rises, falls = train(duties={3: 52.0})
    rises[3], falls[3] = falls[3], rises[3]
    try:
        result = phase_figures(rises, falls)
    except MeasureError:
        return
    assert result.spacing_error_ps > 100


def test_swapped_phases_give_the_full_error():
    rises, falls = train()
    rises[1], rises[2] = rises[2], rises[1]
    falls[1], falls[2] = falls[2], falls[1]
    result = phase_figures(rises, falls)
    assert result.spacing_error_ps == pytest.approx(312.5, abs=0.01)


def test_a_late_converter_still_gives_a_figure():
    print("measuring a train with ph5 late by 200 ps, past ph6")
    result = phase_figures(*train(shifts={5: 200}))
    assert result.spacing_error_ps == pytest.approx(200, abs=0.01)


# garbled input

def lost_rise(rises, falls):
    rises[4] = np.delete(rises[4], 2)


def extra_rise(rises, falls):
    rises[2] = np.sort(np.append(rises[2], rises[2][1] + 10 * PS))
    falls[2] = np.sort(np.append(falls[2], rises[2][1] + 5 * PS))


def seven_phases(rises, falls):
    del rises[7], falls[7]


def not_finite(rises, falls):
    rises[2][1] = np.nan


def unsorted(rises, falls):
    falls[5] = falls[5][::-1]


def too_few_cycles(rises, falls):
    rises[:] = [edges[:3] for edges in rises]


def extra_fall(rises, falls):
    falls[6] = np.sort(np.append(falls[6], falls[6][1] + 10 * PS))


@pytest.mark.parametrize("garble", [lost_rise, extra_rise, seven_phases, not_finite,
                                    unsorted, too_few_cycles, extra_fall])
def test_garbled_edges_fail(garble):
    print(f"measuring a train with {garble.__name__.replace('_', ' ')}")
    rises, falls = train()
    garble(rises, falls)
    with pytest.raises(MeasureError):
        phase_figures(rises, falls)


# bench

def test_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    print("running the bench on written waveforms")
    write_wrdata(tmp_path / "phases.txt", waveforms(shifts={3: 3}, duties={4: 52.0}, ring_shifts={2: 4}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    bench.main()
    lines = capsys.readouterr().out.splitlines()
    assert "reading the eight phases" in lines
    assert lines[-7].startswith("spacings (ps): ")
    assert lines[-6].startswith("ring spacings (ps): ")
    assert lines[-5:] == ["spacing_error_ps = 3.000", "ring_spacing_sigma_ps = 2.000", "duty_min_pct = 50.000",
                         "duty_max_pct = 52.000", "frequency_mhz = 800.00"]


@pytest.mark.parametrize("ring_shifts, rms", [({1: 4}, 2.0), ({6: -4}, 2.0), ({1: 4, 5: 4}, 2.0 * np.sqrt(2)),
                                              ({2: 2, 3: -2}, np.sqrt(3))])
def test_ring_share_is_the_rms_of_its_spacing_errors(ring_shifts, rms):
    print(f"measuring ring nodes with shifts {ring_shifts} ps")
    result = bench.ring_figures(waveforms(ring_shifts=ring_shifts))
    assert result.spacing_rms_ps == pytest.approx(rms, abs=0.01)


def test_ring_share_reads_the_ring_not_the_phases():
    print("measuring ring nodes without shifts behind shifted phases")
    result = bench.ring_figures(waveforms(shifts={2: 6}))
    assert result.spacing_rms_ps < 0.01


def test_ring_with_swapped_nodes_is_not_passed():
    print("measuring ring nodes with p2 and n2 swapped")
    data = waveforms()
    data["v(p2)"], data["v(n2)"] = data["v(n2)"], data["v(p2)"]
    with pytest.raises(MeasureError):
        bench.ring_figures(data)


@pytest.mark.parametrize("missing", ["v(ph7)", "v(n4)"])
def test_bench_needs_every_phase(tmp_path, monkeypatch, missing):
    print(f"running the bench on a file without {missing}")
    data = waveforms()
    del data[missing]
    write_wrdata(tmp_path / "phases.txt", data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(KeyError):
        bench.main()
    result = subprocess.run([sys.executable, "-m", "sukvane.benches.phases"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert missing in result.stderr


def test_bench_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", ".")
    with pytest.raises(spice.SpiceError):
        bench.main()
