"""Phases bench point tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import phases_point  # noqa: E402
from sukvane.measure import MeasureError  # noqa: E402


def write_curves(folder, scale=1.0, bands=range(16)):
    """Curves of sixteen bands, each rising 30% over the window, band k 8.5% above band k-1."""
    rows = ["band,vctrl_v,frequency_hz"]
    for band in bands:
        for vctrl in np.arange(0.5, 1.31, 0.1):
            frequency = scale * 470e6 * 1.085 ** band * (1 + 0.375 * (vctrl - 0.5))
            rows.append(f"{band},{vctrl:.4f},{frequency:.6e}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vco_curves.csv").write_text("\n".join(rows) + "\n")


def test_point_lies_on_the_chosen_band(tmp_path):
    print("finding 800 MHz on synthetic curves")
    write_curves(tmp_path)
    band, vctrl = phases_point.corner_point(tmp_path, 1.8)
    curves = phases_point.read_curves(tmp_path / "vco_curves.csv")
    assert np.interp(vctrl, *curves[band]) == pytest.approx(800e6, rel=1e-6)
    assert 0.6 <= vctrl <= 1.2


def test_faster_curves_take_a_lower_band(tmp_path):
    write_curves(tmp_path / "slow", scale=0.8)
    write_curves(tmp_path / "fast", scale=1.25)
    slow, _ = phases_point.corner_point(tmp_path / "slow", 1.8)
    fast, _ = phases_point.corner_point(tmp_path / "fast", 1.8)
    assert fast < slow


def test_missing_band_or_file_fails(tmp_path):
    write_curves(tmp_path, bands=range(15))
    with pytest.raises(MeasureError):
        phases_point.read_curves(tmp_path / "vco_curves.csv")
    with pytest.raises(MeasureError):
        phases_point.read_curves(tmp_path / "none" / "vco_curves.csv")


def test_supply_selects_each_corner():
    text = phases_point.choose([(1.8, 5), (1.71, 7)], 0)
    assert text == "{abs(vdd-1.8)<1e-3 ? 5 : abs(vdd-1.71)<1e-3 ? 7 : 0}"


def test_fourth_bit_reaches_the_deck(tmp_path, monkeypatch):
    print("checking the four band bits of band 9 at tt and band 6 at ss")
    monkeypatch.setattr(phases_point, "OUTPUT", tmp_path / "phases_point.spice")
    phases_point.write({"tt": (9, 1.0), "ss": (6, 0.9)})
    text = (tmp_path / "phases_point.spice").read_text()
    expected = {0: (1, 0), 1: (0, 1), 2: (0, 1), 3: (1, 0)}
    for bit, (tt, ss) in expected.items():
        assert f".param phase_bit{bit} = {{abs(vdd-1.8)<1e-3 ? {tt} : abs(vdd-1.71)<1e-3 ? {ss} : 0}}" in text
