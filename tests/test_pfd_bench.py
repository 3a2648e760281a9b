"""Phase detector figure tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from sukvane.benches import pfd
from sukvane.measure import MeasureError

VDD = 1.8
PS = 1e-12
EDGE_PS = 20
DELAY_PS = 100
CURRENT = 20e-6


def wave(time_ps, pulses):
    """Waveform from 0 to VDD with a linear EDGE_PS edge centred on each (start, end) in ps."""
    points_t, points_v = [0.0], [0.0]
    for start, end in pulses:
        points_t += [start - EDGE_PS / 2, start + EDGE_PS / 2, end - EDGE_PS / 2, end + EDGE_PS / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(time_ps[-1] + 1)
    points_v.append(0.0)
    return np.interp(time_ps, points_t, points_v)


def detector(up_release_ps=0, down_release_ps=0, up_skew_ps=0, down_skew_ps=0, offsets=None):
    """Waveforms of a detector without dead zone that follows the bench's schedule.

    Each output rises DELAY_PS after its input, and both reset 150 ps (fine)
    or 300 ps (sequential) after the later input's output, each output then
    releasing after its own extra delay. A complement trails its true output
    by the given skew."""
    edges = pfd.schedule()
    if offsets is None:
        offsets = [offset for _, offset in edges]
    period_ps = pfd.PERIOD / PS
    time_ps = np.arange(0.0, (len(edges) + 1.6) * period_ps)
    ref = [(rise / PS, rise / PS + period_ps / 2) for rise, _ in edges]
    fb = [(start + offset, end + offset) for (start, end), offset in zip(ref, offsets)]

    def outputs(width_ps):
        up, down = [], []
        for (ref_rise, _), (fb_rise, _) in zip(ref, fb):
            reset = max(ref_rise, fb_rise) + DELAY_PS + width_ps
            up.append((ref_rise + DELAY_PS, reset + up_release_ps))
            down.append((fb_rise + DELAY_PS, reset + down_release_ps))
        return up, down

    up, down = outputs(150)
    up_seq, down_seq = outputs(300)
    data = {"time": time_ps * PS, "v(ref)": wave(time_ps, ref), "v(fb)": wave(time_ps, fb),
            "v(upf)": wave(time_ps, up), "v(dnf)": wave(time_ps, down),
            "v(upc)": wave(time_ps, up_seq), "v(dnc)": wave(time_ps, down_seq)}
    data["v(upfb)"] = VDD - wave(time_ps, [(start + up_skew_ps, end + up_skew_ps) for start, end in up])
    data["v(dnfb)"] = VDD - wave(time_ps, [(start + down_skew_ps, end + down_skew_ps) for start, end in down])
    data["i(vsense)"] = CURRENT * (data["v(upf)"] - data["v(dnf)"]) / VDD
    return data


def test_schedule_has_two_lead_cycles_then_one_per_offset():
    edges = pfd.schedule()
    assert len(edges) == pfd.LEAD_CYCLES + len(pfd.OFFSETS_PS) == 11
    assert edges[0] == (pytest.approx(10e-9), 0)
    assert edges[2] == (pytest.approx(30e-9), -200)
    assert edges[6] == (pytest.approx(70e-9), 0)
    assert edges[-1] == (pytest.approx(110e-9), 200)


def test_figures_of_a_detector_without_dead_zone():
    print("measuring a detector without dead zone")
    result = pfd.figures(detector(), VDD)
    assert result["reset_gate_to_release_ps"] == pytest.approx(300, abs=0.01)
    assert result["fine_pulse_ps"] == pytest.approx(150, abs=0.01)
    assert result["fine_skew_ps"] == pytest.approx(0, abs=0.01)
    assert result["dead_zone_ps"] == pytest.approx(0, abs=0.01)
    assert result["dead_zone_centre_ps"] == pytest.approx(0, abs=0.01)
    assert result["pfd_gain_ua"] == pytest.approx(20, rel=1e-4)


@pytest.mark.parametrize("swap", [False, True])
def test_figures_take_the_shorter_pulse_and_larger_skew_either_way(swap):
    print(f"measuring an unequal detector, swapped {swap}")
    releases, skews = (0, 20), (3, 7)
    if swap:
        releases, skews = releases[::-1], skews[::-1]
    result = pfd.figures(detector(*releases, *skews), VDD)
    assert result["reset_gate_to_release_ps"] == pytest.approx(300, abs=0.01)
    assert result["fine_pulse_ps"] == pytest.approx(150, abs=0.01)
    assert result["fine_skew_ps"] == pytest.approx(7, abs=0.01)
    # The 20 ps between the releases moves the zero-charge offset by 20 ps
    assert result["dead_zone_centre_ps"] == pytest.approx(-20 if swap else 20, abs=0.01)


def test_figures_reject_offsets_that_are_not_the_schedule():
    offsets = [offset for _, offset in pfd.schedule()]
    offsets[5] += 20
    with pytest.raises(MeasureError):
        pfd.figures(detector(offsets=offsets), VDD)


def test_figures_reject_a_missing_feedback_edge():
    data = detector()
    late = data["time"] > 80e-9
    data["v(fb)"] = np.where(late, 0.0, data["v(fb)"])
    with pytest.raises(MeasureError):
        pfd.figures(data, VDD)


def deck_rises(name):
    """Centre of every rise of one PWL source in benches/pfd.sp, in s."""
    text = (Path(__file__).resolve().parents[1] / "benches" / "pfd.sp").read_text()
    match = re.search(rf"^{name} \S+ 0 pwl\((.*?)\)", text, re.MULTILINE | re.DOTALL)
    assert match, f"{name} is missing from the deck"
    words = match[1].replace("+", " ").replace("{vdd}", "1").split()
    values = [float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1) for word in words]
    points = list(zip(values[::2], values[1::2]))
    return [(start + end) / 2 for (start, low), (end, high) in zip(points, points[1:]) if low == 0 and high == 1]


def test_deck_follows_the_schedule():
    print("checking the deck's edges against the schedule")
    ref, fb = deck_rises("vref"), deck_rises("vfb")
    edges = pfd.schedule()
    assert len(ref) == len(fb) == len(edges)
    for (rise, offset), ref_rise, fb_rise in zip(edges, ref, fb):
        assert ref_rise == pytest.approx(rise, abs=1e-13)
        assert (fb_rise - ref_rise) * 1e12 == pytest.approx(offset, abs=0.1)
