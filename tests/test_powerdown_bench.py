"""Power-down current figure tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sukvane.benches import powerdown as bench
from sukvane.measure import MeasureError

VDD = 1.8
ROOT = Path(__file__).resolve().parents[1]


def held(current_ua=4.0, settled_ua=None, levels=None):
    """Waveforms of a core in power-down drawing current_ua, or moving to settled_ua halfway."""
    time = np.linspace(0.0, 5e-9, 501)
    current = np.full(time.size, current_ua * 1e-6)
    if settled_ua is not None:
        current[time >= 2.5e-9] = settled_ua * 1e-6
    data = {"time": time, "i(vcore)": -current}
    for name in bench.PHASES:
        data[name] = np.full(time.size, (levels or {}).get(name, 0.0))
    return data


def write_wrdata(path, data):
    names = list(data)
    np.savetxt(path, np.column_stack([data[name] for name in names]), fmt="%.12e",
               header=" ".join(names), comments="")


@pytest.mark.parametrize("current_ua", [4.0, 40.0])
def test_known_current(current_ua):
    print(f"measuring a core that draws {current_ua} uA")
    assert bench.figures(held(current_ua), VDD)["pd_current_ua"] == pytest.approx(current_ua, rel=1e-6)


def test_current_is_read_at_the_end():
    print("measuring a core that falls from 30 to 3 uA halfway")
    assert bench.figures(held(30.0, settled_ua=3.0), VDD)["pd_current_ua"] == pytest.approx(3.0, rel=1e-6)


def test_phase_held_high_is_accepted():
    print("measuring a core whose ph3 rests at VDD")
    result = bench.figures(held(levels={"v(ph3)": VDD}), VDD)
    assert result["pd_current_ua"] == pytest.approx(4.0, rel=1e-6)


def test_phase_at_mid_rail_fails():
    print("measuring a core whose divider clock rests at mid-rail")
    with pytest.raises(MeasureError):
        bench.figures(held(levels={"v(xpll.clk)": VDD / 2}), VDD)


def test_current_out_of_the_core_fails():
    print("measuring a supply current of the wrong sign")
    with pytest.raises(MeasureError):
        bench.figures(held(-5.0), VDD)


def test_garbled_current_fails():
    print("measuring a current that is not a number")
    data = held()
    data["i(vcore)"][-1] = np.nan
    with pytest.raises(MeasureError):
        bench.figures(data, VDD)


def test_bench_prints_its_figure(tmp_path, monkeypatch, capsys):
    print("running the bench on written waveforms")
    write_wrdata(tmp_path / "powerdown.txt", held(7.25))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    bench.main()
    lines = capsys.readouterr().out.splitlines()
    assert "reading the core's power-down current" in lines
    assert lines[-1] == "pd_current_ua = 7.250"


@pytest.mark.parametrize("missing", ["i(vcore)", "v(ph5)"])
def test_bench_needs_its_vectors(tmp_path, missing):
    print(f"running the bench on a file without {missing}")
    data = held()
    del data[missing]
    write_wrdata(tmp_path / "powerdown.txt", data)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, "-m", "sukvane.benches.powerdown"], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert missing in result.stderr


def test_bench_without_its_file_fails(tmp_path):
    print("running the bench on an empty folder")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, "-m", "sukvane.benches.powerdown"], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
