"""ngspice output reader tests"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from sukvane import spice
from sukvane.spice import SpiceError, kit_cells, kit_root, measured, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_read_wrdata_columns():
    data = read_wrdata(CASES / "measure_wrdata.txt")
    assert list(data) == ["time", "v(a)", "v(b)", "i(vin)"]
    assert data["time"] == pytest.approx([100e-12, 101e-12, 103e-12, 107e-12, 115e-12])
    assert data["v(a)"][-1] == pytest.approx(0.54)
    assert data["v(b)"][1] == pytest.approx(3.56435644e-04)
    assert data["i(vin)"][-1] == pytest.approx(-5.01448310e-04)


def test_read_wrdata_truncated_row():
    with pytest.raises(SpiceError):
        read_wrdata(CASES / "measure_wrdata_garbled.txt")


def test_read_wrdata_missing():
    with pytest.raises(SpiceError):
        read_wrdata(CASES / "measure_wrdata_absent.txt")


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 1e-9 x\n",
    " time v(a)\n 0 1\n 1e-9 nan\n",
    " time v(a)\n 0 1 2\n 1e-9 1 2\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(SpiceError):
        read_wrdata(path)


def test_measured_found():
    log = (CASES / "measure_ngspice.log").read_text()
    assert measured(log, "tdel") == pytest.approx(7.038707e-11)


def test_measured_failed_measure_is_missing():
    log = (CASES / "measure_ngspice.log").read_text()
    with pytest.raises(SpiceError):
        measured(log, "nothing")
    with pytest.raises(SpiceError):
        measured(log, "tde")


def test_measured_takes_last_value():
    log = "tdel = 1e-10\nother = 5\n  tdel   =  -2.5e-11 targ= 1e-9\n"
    assert measured(log, "tdel") == pytest.approx(-2.5e-11)
    assert measured(log, "other") == pytest.approx(5.0)
    assert np.isfinite(measured(log, "other"))


# kit_root and kit_cells

def test_kit_root_without_pdk_root_fails(monkeypatch):
    print("checking an unset PDK_ROOT")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        kit_root()
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        kit_cells()


def test_kit_root_of_a_missing_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="nokit"):
        kit_root()


def test_kit_cells_of_an_empty_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit_root() == tmp_path
    with pytest.raises(SpiceError, match="missing"):
        kit_cells()


def test_kit_cells_names_the_file_under_pdk_root(monkeypatch, tmp_path):
    cells = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    cells.parent.mkdir(parents=True)
    cells.write_text("* cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit_cells() == f".include {cells}"


def test_run_replaces_spiceinit_whole(tmp_path, monkeypatch):
    print("checking that a run leaves one complete .spiceinit and no temporary file")
    seen = []

    def fake_run(command, cwd, capture_output, text):
        seen.append((Path(cwd) / ".spiceinit").read_text())
        return subprocess.CompletedProcess(command, 0, "Doing analysis at TEMP = 27\n", "")

    monkeypatch.setattr(subprocess, "run", fake_run)
    (tmp_path / ".spiceinit").write_text("stale\n")
    spice.run("* deck\n.end\n", tmp_path, "first")
    spice.run("* deck\n.end\n", tmp_path, "second")
    assert seen == [spice.SPICEINIT, spice.SPICEINIT]
    assert sorted(path.name for path in tmp_path.iterdir() if path.name.startswith(".spiceinit")) == [".spiceinit"]
