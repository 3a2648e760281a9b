"""Spur floor script tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spur_floor  # noqa: E402
from sukvane.measure import MeasureError  # noqa: E402


def test_floor_leaves_the_reference_harmonics_out():
    print("checking a -100 dBc floor under strong reference lines")
    periods = 20
    lines = np.full(8 * periods * 2, 1e-5)
    for harmonic in range(1, 16):
        lines[harmonic * periods - 1:harmonic * periods + 2] = 0.3
    lines[8 * periods] = 1.0
    assert spur_floor.floor_dbc(lines, periods) == pytest.approx(-100.0, abs=1e-9)


def test_floor_needs_the_whole_band():
    print("checking that a spectrum short of 1.5 times the carrier fails")
    with pytest.raises(MeasureError):
        spur_floor.floor_dbc(np.ones(200), 20)
    with pytest.raises(MeasureError):
        spur_floor.floor_dbc(np.zeros(400), 20)
