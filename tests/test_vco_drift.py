"""Oscillator drift and power-down current tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import vco_ctrl_leak  # noqa: E402
import vco_drift  # noqa: E402
from sukvane import spice  # noqa: E402
from sukvane.measure import MeasureError  # noqa: E402

CONTROL = np.array([0.5, 0.9, 1.3])


def curves(scales, base=600e6):
    """Curves of bands 0 and 1, each point scaled by its own factor."""
    return {band: (CONTROL, base * (1 + band) * np.array(scale)) for band, scale in enumerate(scales)}


# drift table

def test_drift_of_known_change():
    print("checking the drift of a band that is 10% faster hot and one 5% slower")
    cold = curves([[1, 1, 1], [1, 1, 1]])
    hot = curves([[1.1, 1.1, 1.1], [0.95, 0.95, 0.95]])
    table = vco_drift.drift_table(cold, hot)
    assert table[0][1] == pytest.approx([10.0] * 3)
    assert table[1][1] == pytest.approx([-5.0] * 3)


def test_worst_drift_takes_largest_magnitude_in_both_orders():
    print("checking that the worst drift is the largest magnitude, whichever band holds it")
    cold = curves([[1, 1, 1], [1, 1, 1]])
    hot = curves([[1.03, 1.04, 0.93], [1.05, 1.02, 1.0]])
    assert vco_drift.worst_drift(vco_drift.drift_table(cold, hot)) == pytest.approx((0, 1.3, -7.0))
    hot = curves([[1.05, 1.02, 1.0], [1.03, 1.04, 0.93]])
    assert vco_drift.worst_drift(vco_drift.drift_table(cold, hot)) == pytest.approx((1, 1.3, -7.0))


def test_drift_sign_follows_temperature_order():
    print("checking that a ring slower hot gives a negative drift")
    table = vco_drift.drift_table(curves([[1.1, 1.1, 1.1]]), curves([[1, 1, 1]]))
    assert np.all(table[0][1] < 0)


def test_drift_rejects_other_bands():
    print("checking that the two temperatures must hold the same bands")
    with pytest.raises(MeasureError):
        vco_drift.drift_table(curves([[1, 1, 1], [1, 1, 1]]), curves([[1, 1, 1]]))


def test_drift_rejects_other_points():
    print("checking that the two temperatures must hold the same vctrl points")
    hot = {0: (CONTROL + 0.05, np.full(3, 600e6))}
    with pytest.raises(MeasureError):
        vco_drift.drift_table(curves([[1, 1, 1]]), hot)


def test_drift_rejects_missing_frequency():
    print("checking that a zero or missing frequency fails")
    with pytest.raises(MeasureError):
        vco_drift.drift_table(curves([[1, 1, 1]]), curves([[1, 0, 1]]))
    with pytest.raises(MeasureError):
        vco_drift.drift_table(curves([[1, 1, 1]]), {0: (CONTROL, np.array([600e6, np.nan, 600e6]))})
    with pytest.raises(MeasureError):
        vco_drift.worst_drift({})


def test_model_lines_reject_unknown_corner():
    print("checking that an unknown process or passive corner fails")
    with pytest.raises(spice.SpiceError):
        vco_drift.model_lines("xx", "low", "low")
    with pytest.raises(spice.SpiceError):
        vco_drift.model_lines("tt", "typical", "high")


# power-down current

def test_supply_current_reads_each_point():
    print("checking the supply current of each vctrl point, drawn current positive")
    log = "point 0.5 -2.5e-08\nsome line\npoint 0.9 -1.2e-05\npoint 1.3 -3e-08\n"
    currents = vco_ctrl_leak.supply_currents(log, [0.5, 0.9, 1.3])
    assert currents == pytest.approx([2.5e-8, 1.2e-5, 3e-8])
    assert np.argmax(currents) == 1


def test_supply_current_rejects_missing_point():
    print("checking that a vctrl point without a line fails")
    with pytest.raises(MeasureError):
        vco_ctrl_leak.supply_currents("point 0.5 -2.5e-08\n", [0.5, 0.9])


def test_supply_current_rejects_garbled_value():
    print("checking that an unreadable or infinite value fails")
    with pytest.raises(MeasureError):
        vco_ctrl_leak.supply_currents("point 0.5 -2.5e-0x8\n", [0.5])
    with pytest.raises(MeasureError):
        vco_ctrl_leak.supply_currents("point 0.5 inf\n", [0.5])
