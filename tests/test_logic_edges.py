"""Tests of the fb4 edge generation of the logic testbench"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

from edges import EdgeError, div_sel_of, divide_of, edge_times_ps, fb4_edges  # noqa: E402


def test_quiet_quarter_cycle():
    assert fb4_edges(0.0, 0.25) == []


def test_fall_at_half_phase():
    assert fb4_edges(0.4, 0.6) == [(pytest.approx(0.5), 0)]


def test_rise_at_whole_phase():
    assert fb4_edges(2.9, 3.1) == [(pytest.approx(0.5), 1)]


def test_rise_and_fall_in_order():
    edges = fb4_edges(0.75, 1.75)
    assert [level for _, level in edges] == [1, 0]
    assert [fraction for fraction, _ in edges] == [pytest.approx(0.25), pytest.approx(0.75)]


def test_edge_at_end_belongs_to_this_cycle():
    assert fb4_edges(0.5, 1.0) == [(pytest.approx(1.0), 1)]
    assert fb4_edges(1.0, 1.2) == []


def test_one_rise_and_one_fall_in_four_cycles_at_25_mhz():
    # fb4 of 800 MHz divided by 32 advances a quarter cycle in each 10 ns reference cycle
    levels = []
    for cycle in range(4):
        levels += [level for _, level in fb4_edges(0.1 + cycle / 4, 0.1 + (cycle + 1) / 4)]
    assert sorted(levels) == [0, 1]


def test_stopped_phase_gives_no_edge():
    assert fb4_edges(3.3, 3.3) == []


def test_falling_phase_fails():
    with pytest.raises(EdgeError):
        fb4_edges(1.2, 1.1)


def test_unknown_phase_fails():
    with pytest.raises(EdgeError):
        fb4_edges(math.nan, 1.0)


def test_times_in_picoseconds():
    assert edge_times_ps([(0.5, 1)], 10_000) == [(5000, 1)]
    assert edge_times_ps([(0.25, 1), (0.75, 0)], 10_000) == [(2500, 1), (7500, 0)]


def test_times_kept_off_the_clock_edges():
    assert edge_times_ps([(1e-6, 1)], 10_000) == [(2, 1)]
    assert edge_times_ps([(1.0, 0)], 10_000) == [(9998, 0)]


def test_times_strictly_increasing():
    assert edge_times_ps([(0.50001, 1), (0.50002, 0)], 10_000) == [(5000, 1), (5001, 0)]


def test_time_outside_the_cycle_fails():
    with pytest.raises(EdgeError):
        edge_times_ps([(0.0, 1)], 10_000)
    with pytest.raises(EdgeError):
        edge_times_ps([(1.5, 1)], 10_000)


def test_divide_codes():
    assert [divide_of(code) for code in range(4)] == [6, 7, 8, 8]
    assert [div_sel_of(divide) for divide in (6, 7, 8)] == [0, 1, 2]


def test_garbled_divide_fails():
    with pytest.raises(EdgeError):
        divide_of(None)
    with pytest.raises(EdgeError):
        div_sel_of(9)
