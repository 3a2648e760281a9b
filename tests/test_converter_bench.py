"""Phase converter figure tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sukvane.benches import converter as bench
from sukvane.measure import MeasureError
from sukvane.phases import converter_figures

PS = 1e-12
VDD = 1.8
PERIOD_PS = 1250
EDGE_PS = 30
STOP_PS = 14000
ROOT = Path(__file__).resolve().parents[1]


def clock(time_ps, edges_ps):
    """Waveform that starts low and toggles at each edge, with linear EDGE_PS edges centred there."""
    points_t, points_v, value = [0.0], [0.0], 0.0
    for edge in edges_ps:
        points_t += [edge - EDGE_PS / 2, edge + EDGE_PS / 2]
        points_v += [value, VDD - value]
        value = VDD - value
    return np.interp(time_ps, points_t, points_v)


def converter(rise_ps=120.0, fall_ps=150.0, dropped=(), stuck=False):
    """Waveforms of a converter whose output follows each input edge after its own delay.

    The output pulses listed in dropped are left out."""
    time_ps = np.arange(0.0, STOP_PS, 1.0)
    rises = np.arange(1000.0, STOP_PS - PERIOD_PS, PERIOD_PS)
    falls = rises + PERIOD_PS / 2
    inputs = np.column_stack([rises, falls]).ravel()
    kept = [index for index in range(rises.size) if index not in dropped]
    outputs = np.column_stack([rises[kept] + rise_ps, falls[kept] + fall_ps]).ravel()
    inp = clock(time_ps, inputs)
    out = np.zeros_like(time_ps) if stuck else clock(time_ps, outputs)
    return {"time": time_ps * PS, "v(inp)": inp, "v(inn)": VDD - inp, "v(out)": out}


def figures(data):
    return converter_figures(data["time"], data["v(inp)"], data["v(inn)"], data["v(out)"],
                             VDD, bench.START)


def write_wrdata(path, data):
    names = list(data)
    np.savetxt(path, np.column_stack([data[name] for name in names]), fmt="%.12e",
               header=" ".join(names), comments="")


@pytest.mark.parametrize("rise_ps, fall_ps", [(120, 150), (150, 120)])
def test_known_delays(rise_ps, fall_ps):
    print(f"measuring a converter with {rise_ps} ps rising and {fall_ps} ps falling delay")
    result = figures(converter(rise_ps, fall_ps))
    assert result.edge_rise_ps == pytest.approx(rise_ps, abs=0.5)
    assert result.edge_fall_ps == pytest.approx(fall_ps, abs=0.5)
    duty = 50 + 100 * (fall_ps - rise_ps) / PERIOD_PS
    assert result.duty_error_pct == pytest.approx(duty - 50, abs=0.05)


def test_long_output_duty():
    print("measuring a converter with 53 % output duty")
    result = figures(converter(120, 120 + 0.03 * PERIOD_PS))
    assert result.duty_error_pct == pytest.approx(3.0, abs=0.05)
    assert result.edge_rise_ps == pytest.approx(120, abs=0.5)


def test_lost_output_edge_fails():
    print("measuring a converter that misses one pulse")
    with pytest.raises(MeasureError):
        figures(converter(dropped=(5,)))


def test_output_stuck_low_fails():
    print("measuring a converter stuck low")
    with pytest.raises(MeasureError):
        figures(converter(stuck=True))


def test_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    print("running the bench on written waveforms")
    write_wrdata(tmp_path / "converter.txt", converter(120, 150))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    bench.main()
    lines = capsys.readouterr().out.splitlines()
    assert "reading the converter waveforms" in lines
    assert lines[-3:] == ["edge_rise_ps = 120.000", "edge_fall_ps = 150.000", "duty_error_pct = 2.400"]


def test_bench_needs_the_output(tmp_path, monkeypatch):
    print("running the bench on a file without v(out)")
    data = converter()
    del data["v(out)"]
    write_wrdata(tmp_path / "converter.txt", data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(KeyError):
        bench.main()
    result = subprocess.run([sys.executable, "-m", "sukvane.benches.converter"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "v(out)" in result.stderr
