"""Sizing table kit lookup tests"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "sizing_tables.py"


def load_script():
    specification = importlib.util.spec_from_file_location("sizing_tables", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_unset_pdk_root_stops_with_the_reason(monkeypatch):
    print("checking the sizing tables without PDK_ROOT")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    tables = load_script()
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        tables.model_header({"process": "tt", "temp": 27})


def test_missing_kit_stops_with_its_name(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    tables = load_script()
    with pytest.raises(SystemExit, match="nokit"):
        tables.model_header({"process": "tt", "temp": 27})


def test_kit_without_model_files_stops(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    tables = load_script()
    with pytest.raises(SystemExit, match="missing"):
        tables.model_header({"process": "tt", "temp": 27})
