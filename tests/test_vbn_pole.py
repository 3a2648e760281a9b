"""Tail bias pole script tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import vbn_pole  # noqa: E402
from sukvane.spice import SpiceError  # noqa: E402


def printed(values):
    return "\n".join(f"{name} = {value:e}" for name, value in values.items()) + "\n"


def test_pole_is_gm_over_the_summed_capacitance():
    print("checking 1 mS against 1 pF")
    _, names = vbn_pole.deck("header.spice", 1.8, 0.5, 15)
    values = {names[0]: 1e-3}
    values.update({name: 1e-12 / (len(names) - 1) for name in names[1:]})
    read = vbn_pole.read_values(printed(values), names)
    pole, gm, capacitance = vbn_pole.pole_hz(read, names)
    assert capacitance == pytest.approx(1e-12, rel=1e-6)
    assert pole == pytest.approx(1e-3 / (2 * math.pi * 1e-12), rel=1e-6)


def test_deck_reads_every_tail_and_the_diode():
    text, names = vbn_pole.deck("header.spice", 1.8, 0.5, 15)
    assert names[0] == "@m.xctrl.xndiode.msky130_fd_pr__nfet_01v8[gm]"
    assert sum("xring.xtail" in name for name in names) == 4
    assert "@m.xctrl.xout.msky130_fd_pr__pfet_01v8_lvt[cdd]" in names
    assert "vband3 bandsrc3 0 1.8" in text


def test_missing_or_dead_values_fail():
    _, names = vbn_pole.deck("header.spice", 1.8, 0.5, 15)
    values = {name: 1e-15 for name in names}
    with pytest.raises(SpiceError):
        vbn_pole.read_values(printed({name: 1e-15 for name in names[1:]}), names)
    values[names[0]] = 0.0
    with pytest.raises(SpiceError):
        vbn_pole.pole_hz(values, names)
