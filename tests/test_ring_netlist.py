"""Ring netlist discovery tests"""

import pytest

from sukvane import noise_decks, ring_netlist

SPLIT_RING = """* Ring oscillator core
.subckt ring_core vdd vss vbf vbn vbp band0 band1 band2 band3
+ p1 n1 p2 n2 p3 n3 p4 n4
Xin1a n1 n4 t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
Xin1b p1 p4 t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
* fixed and tuned tails
Xtailf1 t1 vbf vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
Xtailt1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
Xdiode_n1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35
Xbias_n1 n1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35
Xdiode_p1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35
Xbias_p1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35
Xtailf2 t2 vbf vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
Xtailt2 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
.ends ring_core
"""
SINGLE_RING = """* Ring oscillator core
.subckt ring_core vdd vss vbn vbp band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4
Xin1a n1 n4 t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
Xin1b p1 p4 t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
Xtail1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5
Xdiode_n1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35
Xbias_n1 n1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35
Xdiode_p1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35
Xbias_p1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35
.ends ring_core
"""
SPLIT_INSTANCE = "xring vdd vss vbf vbn vbp band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4 ring_core"
POINTS = [[1.28, 1.27, 1.52, 0.98], [1.09, 1.40, 1.61, 0.91]]


def test_current_ring_has_three_bias_nodes_and_two_tails():
    print("reading circuits/ring_core.spice")
    assert ring_netlist.bias_nodes() == ["vbf", "vbn", "vbp"]
    assert ring_netlist.stage_tails() == ["Xtailf1", "Xtailt1"]
    assert ring_netlist.ports()[:5] == ["vdd", "vss", "vbf", "vbn", "vbp"]


def test_single_tail_ring_has_two_bias_nodes_and_one_tail():
    print("reading a ring with one tail a stage")
    assert ring_netlist.bias_nodes(SINGLE_RING) == ["vbn", "vbp"]
    assert ring_netlist.stage_tails(SINGLE_RING) == ["Xtail1"]
    assert ring_netlist.ports(SINGLE_RING)[:4] == ["vdd", "vss", "vbn", "vbp"]


def test_split_ring_has_three_bias_nodes_and_two_tails():
    print("reading a ring with split tails")
    assert ring_netlist.bias_nodes(SPLIT_RING) == ["vbf", "vbn", "vbp"]
    assert ring_netlist.stage_tails(SPLIT_RING) == ["Xtailf1", "Xtailt1"]
    nets = ring_netlist.instance_nets(SPLIT_INSTANCE, SPLIT_RING)
    assert nets["vbf"] == "vbf" and nets["vbp"] == "vbp" and nets["n4"] == "n4"


def test_instance_must_match_the_ports():
    print("an instance with the old port list against the split ring must fail")
    old = "xring vdd vss vbn vbp band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4 ring_core"
    with pytest.raises(ring_netlist.RingNetlistError):
        ring_netlist.instance_nets(old, SPLIT_RING)
    with pytest.raises(ring_netlist.RingNetlistError):
        ring_netlist.instance_index(["xa 1 2 ring_core", "xb 1 2 ring_core"])


def test_missing_subckt_or_tail_fails():
    print("a netlist without ring_core, its bias ports or a first-stage tail must fail")
    with pytest.raises(ring_netlist.RingNetlistError):
        ring_netlist.ports(".subckt other a b\n.ends other\n")
    with pytest.raises(ring_netlist.RingNetlistError):
        ring_netlist.ports(SPLIT_RING.replace(".ends ring_core", ""))
    with pytest.raises(ring_netlist.RingNetlistError):
        ring_netlist.bias_nodes(".subckt ring_core vdd vss vbn p1 n1\n.ends\n")
    with pytest.raises(ring_netlist.RingNetlistError):
        ring_netlist.stage_tails(SPLIT_RING.replace("Xtailf1", "Xfixed1").replace("Xtailt1", "Xtuned1"))


def test_stage_deck_of_a_split_ring_holds_vbf():
    print("checking the stage deck of a ring with split tails")
    bias = {"vbf": 0.71, "vbn": 0.85, "vbp": 0.86}
    text = noise_decks.ring_stage_deck("* includes", 1.8, POINTS, bias, SPLIT_RING)
    assert "vbias_vbf vbf 0 0.71000" in text and "vbias_vbn vbn 0 0.85000" in text
    assert "Xtailf1_1 t1_1 vbf vss vss" in text and "Xtailt1_1 t1_1 vbn vss vss" in text
    assert "Xtailf2" not in text
    assert text.count("sky130_fd_pr__nfet_01v8 ") == 4 * len(POINTS)
    with pytest.raises(noise_decks.NoiseDeckError):
        noise_decks.ring_stage_deck("* includes", 1.8, POINTS, {"vbn": 0.85, "vbp": 0.86}, SPLIT_RING)


def test_frequency_source_weighs_every_bias_node():
    print("checking the B source of the bias noise deck on both port lists")
    text = noise_decks.frequency_source(["* deck", SPLIT_INSTANCE], {"vbf": 1e9, "vbn": 2e9, "vbp": -5e8}, SPLIT_RING)
    assert text == ("bfrequency fbias 0 v=(1.000000e+09)*v(vbf) + (2.000000e+09)*v(vbn) + "
                    "(-5.000000e+08)*v(vbp)")
    old = "xring vdd vss vbn vbp band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4 ring_core"
    text = noise_decks.frequency_source([old], {"vbn": 2e9, "vbp": -5e8}, SINGLE_RING)
    assert text == "bfrequency fbias 0 v=(2.000000e+09)*v(vbn) + (-5.000000e+08)*v(vbp)"
    with pytest.raises(noise_decks.NoiseDeckError):
        noise_decks.frequency_source([SPLIT_INSTANCE], {"vbn": 2e9, "vbp": -5e8}, SPLIT_RING)
