"""Tests of the parameter-set changes of the logic testbench"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

import loopsets  # noqa: E402
from model.params import ParamsError  # noqa: E402


def test_development_set_is_valid():
    params = loopsets.development()
    assert sorted(params.bands) == list(range(16))
    assert loopsets.frequency(params, 0, 0.9) == pytest.approx(440e6)
    assert loopsets.frequency(params, 15, 0.9) == pytest.approx(440e6 * 1.07 ** 15)


def test_development_gain():
    # Kvco/f of 0.33 /V: 1.2 V is 10% above 0.9 V
    params = loopsets.development()
    assert loopsets.frequency(params, 3, 1.2) / loopsets.frequency(params, 3, 0.9) == pytest.approx(1.099)


def test_scaled_moves_every_band():
    params = loopsets.development()
    lower = loopsets.scaled(params, 0.5)
    for band in range(16):
        assert loopsets.frequency(lower, band, 0.7) == pytest.approx(loopsets.frequency(params, band, 0.7) / 2)
    assert loopsets.frequency(params, 15, 0.9) == pytest.approx(440e6 * 1.07 ** 15)


def test_flattened_keeps_the_centre_and_scales_the_slope():
    params = loopsets.development()
    steep = loopsets.flattened(params, 2.5)
    centre = loopsets.frequency(params, 4, 0.9)
    assert loopsets.frequency(steep, 4, 0.9) == pytest.approx(centre)
    assert loopsets.frequency(steep, 4, 1.2) - centre == pytest.approx(2.5 * (loopsets.frequency(params, 4, 1.2) - centre))
    assert loopsets.frequency(steep, 4, 0.6) - centre == pytest.approx(2.5 * (loopsets.frequency(params, 4, 0.6) - centre))


def test_missing_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("LOGIC_PARAMS_DIR", str(tmp_path))
    with pytest.raises(ParamsError):
        loopsets.corner("tt")


def test_garbled_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("LOGIC_PARAMS_DIR", str(tmp_path))
    (tmp_path / "model_params_ss.json").write_text('{"corner": "ss", "vdd": ')
    with pytest.raises(ParamsError):
        loopsets.corner("ss")


def test_nominal_gain_sets_kvco_over_f():
    from model.loop import Curve
    steep = loopsets.flattened(loopsets.development(), 2.0)
    nominal = loopsets.nominal_gain(steep)
    for band in range(16):
        curve = Curve(*nominal.bands[band])
        assert curve.slope(0.9) / float(curve(0.9)) == pytest.approx(0.33, rel=1e-6)
        assert float(curve(0.9)) == pytest.approx(loopsets.frequency(steep, band, 0.9))


def test_band_scaled_moves_one_band():
    params = loopsets.development()
    slower = loopsets.band_scaled(params, 6, 0.99)
    assert loopsets.frequency(slower, 6, 1.2) == pytest.approx(0.99 * loopsets.frequency(params, 6, 1.2))
    for band in (5, 7):
        assert loopsets.frequency(slower, band, 1.2) == loopsets.frequency(params, band, 1.2)
    assert loopsets.frequency(params, 6, 0.9) == pytest.approx(440e6 * 1.07 ** 6)
    with pytest.raises(ValueError):
        loopsets.band_scaled(params, 16, 0.99)
