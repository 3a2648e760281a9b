"""Ring sensitivity script tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ring_sensitivity  # noqa: E402

MODELS = """* models
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
* + a comment between a line and its continuation
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
* + mulu0 = 1
+ delvto = {swx_vth*2}
.ends
.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w}
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8_lvt*3+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends
"""
GLOBAL = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.000e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.000e-02 ;  Pmos LowVt VT
"""


def test_sigma_follows_the_kit_expression_and_area():
    print("checking the threshold sigma of an nfet and a pfet")
    nfet = ring_sensitivity.threshold_sigma(MODELS, GLOBAL, "sky130_fd_pr__nfet_01v8", 4, 1)
    assert nfet == pytest.approx(2 * 4e-3 / 2, rel=1e-9)
    pfet = ring_sensitivity.threshold_sigma(MODELS, GLOBAL, "sky130_fd_pr__pfet_01v8_lvt", 1, 0.25)
    assert pfet == pytest.approx(1e-2 / 0.5, rel=1e-9)


def test_sigma_fails_for_a_missing_device_or_constant():
    with pytest.raises(ring_sensitivity.KitError):
        ring_sensitivity.threshold_sigma(MODELS, GLOBAL, "sky130_fd_pr__nfet_01v8_lvt", 1, 1)
    with pytest.raises(ring_sensitivity.KitError):
        ring_sensitivity.threshold_sigma(MODELS, "", "sky130_fd_pr__nfet_01v8", 1, 1)


RING = """.subckt ring_core vdd vss vbn vbp band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4
Xin1a n1 n4 t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1
Xtail1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1
Xdiode_n1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1
Xbias_n1 n1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1
Xsw0_p1 b0_p1 on0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
.ends ring_core"""


def test_devices_fall_in_their_groups():
    devices = ring_sensitivity.ring_devices(RING)
    assert [(name, group) for name, *_, group in devices] == [
        ("Xin1a", "input"), ("Xtail1", "tail"), ("Xdiode_n1", "diode load"), ("Xbias_n1", "bias load")]
    assert devices[1][3:5] == (12.0, 0.5)
    with pytest.raises(ring_sensitivity.KitError):
        ring_sensitivity.ring_devices(RING.replace("Xtail1", "Xfoot1"))


def test_shift_lowers_an_nfet_gate_and_raises_a_pfet_gate():
    print("checking the sign of the gate source")
    nfet = ring_sensitivity.shifted_ring(RING, "Xtail1", 0.002)
    assert "Xtail1 t1 gshift_Xtail1 vss vss" in nfet
    assert "Vshift_Xtail1 gshift_Xtail1 vbn -0.002" in nfet
    pfet = ring_sensitivity.shifted_ring(RING, "Xdiode_n1", 0.01)
    assert "Xdiode_n1 n1 gshift_Xdiode_n1 vdd vdd" in pfet
    assert "Vshift_Xdiode_n1 gshift_Xdiode_n1 n1 0.01" in pfet
    assert ring_sensitivity.shifted_ring(RING, None, 0.01) == RING
    with pytest.raises(ring_sensitivity.KitError):
        ring_sensitivity.shifted_ring(RING, "Xtail9", 0.01)


def test_groups_add_in_root_sum_of_squares():
    print("checking the group sums")
    nominal = np.full(8, 156.25)
    shifted = {"Xin1a": nominal + np.array([2, -2, 0, 0, 0, 0, 0, 0]), "Xtail1": nominal + np.tile([1.0, -1.0], 4),
               "Xdiode_n1": nominal, "Xbias_n1": nominal + np.array([0, 0, 0, 0, 0, 0, 4, -4])}
    changes = ring_sensitivity.contributions(nominal, shifted)
    assert changes["Xin1a"] == pytest.approx(1.0)
    assert changes["Xtail1"] == pytest.approx(1.0)
    assert changes["Xbias_n1"] == pytest.approx(2.0)
    devices = ring_sensitivity.ring_devices(RING)
    groups = ring_sensitivity.group_sigma(devices, changes)
    assert groups == pytest.approx({"input": 1.0, "tail": 1.0, "diode load": 0.0, "bias load": 2.0})


def test_first_stage_stands_for_four():
    print("checking that stage 1 counts four times")
    ring = RING.replace(".ends ring_core", "\n".join(line.replace("1", "2", 1).replace("n1", "n2").replace("t1", "t2")
                                                     for line in RING.splitlines()[1:5])
                        + "\n" + "\n".join(line.replace("1", "3", 1) for line in RING.splitlines()[1:5])
                        + "\n" + "\n".join(line.replace("1", "4", 1) for line in RING.splitlines()[1:5]) + "\n.ends ring_core")
    devices = ring_sensitivity.ring_devices(ring)
    chosen = ring_sensitivity.first_stage(devices)
    assert [name for name, *_ in chosen] == ["Xin1a", "Xtail1", "Xdiode_n1", "Xbias_n1"]
    groups = ring_sensitivity.group_sigma(chosen, {"Xin1a": 1.0, "Xtail1": 0.5, "Xdiode_n1": 0.0, "Xbias_n1": 2.0}, 4)
    assert groups == pytest.approx({"input": 2.0, "tail": 1.0, "diode load": 0.0, "bias load": 4.0})
    with pytest.raises(ring_sensitivity.KitError):
        ring_sensitivity.first_stage(devices[:-1])


def test_deck_runs_to_the_given_stop(monkeypatch):
    print("checking the transient length of a deck")
    monkeypatch.setattr(ring_sensitivity.spice, "kit_cells", lambda: ".include cells.spice")
    assert "tran 5p 12n 0 5p" in ring_sensitivity.deck("header.spice", RING, "nominal")
    longer = ring_sensitivity.deck("header.spice", RING, "nominal", 30e-9)
    assert "tran 5p 30n 0 5p" in longer and "tran 5p 12n" not in longer
    with pytest.raises(ValueError):
        ring_sensitivity.deck("header.spice", RING, "nominal", 6e-9)
