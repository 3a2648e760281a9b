"""Loop parameter file tests"""

import json

import numpy as np
import pytest

from model import params as loop_params
from model.params import ParamsError
from test_model_cases import band_curves, params


def test_save_and_load_round_trip(tmp_path):
    print("checking a round trip ...")
    original = params()
    path = tmp_path / "p.json"
    loop_params.save(original, path)
    loaded = loop_params.load(path)
    assert loaded.r1_ohm == original.r1_ohm
    assert loaded.coarse_dn_a == original.coarse_dn_a
    assert sorted(loaded.bands) == list(range(16)) == loaded.tuned_bands
    assert np.allclose(loaded.bands[5][1], original.bands[5][1], rtol=1e-12)


def test_load_fails_on_missing_file(tmp_path):
    with pytest.raises(ParamsError):
        loop_params.load(tmp_path / "absent.json")


def test_load_fails_on_garbled_text(tmp_path):
    path = tmp_path / "p.json"
    loop_params.save(params(), path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(ParamsError):
        loop_params.load(path)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("c2_f"),
    lambda data: data.pop("reset_delay_s"),
    lambda data: data.update(r1_ohm="15k"),
    lambda data: data.update(c1_f=-25e-12),
    lambda data: data.update(fine_up_a=[1e-6, 2e-6, 3e-6]),
    lambda data: data.update(range_enter_duty=0.4),
    lambda data: data["bands"].pop("7"),
    lambda data: data["bands"]["3"].update(freq_hz=[1.0]),
    lambda data: data["bands"]["2"].update(vctrl_v=data["bands"]["2"]["vctrl_v"][::-1]),
    lambda data: data.update(dead_zone_s=float("nan")),
    lambda data: data["bands"]["4"].update(freq_hz=[f * (2.1 if 5 <= k <= 8 else 1)
                                                     for k, f in enumerate(data["bands"]["4"]["freq_hz"])]),
    lambda data: data.update(extra=1),
])
def test_load_fails_on_a_garbled_field(tmp_path, change):
    path = tmp_path / "p.json"
    loop_params.save(params(), path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        loop_params.load(path)


def test_recorded_sets_load():
    print("checking recorded parameter sets ...")
    from pathlib import Path
    recorded = sorted(Path(__file__).parent.joinpath("cases").glob("model_params_*.json"))
    for path in recorded:
        loaded = loop_params.load(path)
        assert loaded.corner in path.stem


def test_partial_set_round_trips_and_names_its_bands(tmp_path):
    print("checking a set that carries three bands ...")
    partial = params(bands=band_curves(bands=(3, 9, 10)), tuning="bands the searches ask for")
    path = tmp_path / "p.json"
    loop_params.save(partial, path)
    data = json.loads(path.read_text())
    assert data["tuned_bands"] == [3, 9, 10]
    assert data["tuning"] == "bands the searches ask for"
    loaded = loop_params.load(path)
    assert sorted(loaded.bands) == loaded.tuned_bands == [3, 9, 10]


@pytest.mark.parametrize("change", [
    dict(bands={}),
    dict(bands=band_curves(bands=(3, 16))),
    dict(bands=band_curves(bands=(3, 9)), tuned_bands=[3, 9, 10]),
    dict(bands=band_curves(bands=(3, 9)), tuned_bands=[9, 3]),
    dict(tuning=""),
])
def test_partial_set_must_be_consistent(change):
    with pytest.raises(ParamsError):
        params(**change)
