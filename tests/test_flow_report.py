"""Tests of the flow report reading"""

import os
import time
from pathlib import Path

import pytest

from sukvane import flowreport
from sukvane.benches import flow

CASES = Path(__file__).parent / "cases"
FINISH = (CASES / "flow_finish.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def path_block(slack, corner):
    return (f"Startpoint: a\nEndpoint: b\nPath Group: ref_clk\nPath Type: x\nCorner: {corner}\n\n"
            f"                                  {slack:.2f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n\n")


def report(setup, hold, power=(("slow", "1.46e-03"), ("fast", "2.12e-03"))):
    """A finish report with the given path slacks and corner powers."""
    rule = "=" * 74 + "\n"
    dash = "-" * 74 + "\n"
    text = f"\n{rule}finish report_worst_slack\n{dash}worst slack max {min(s for s, _ in setup):.2f}\n\n"
    text += f"{rule}finish report_checks -path_delay min\n{dash}" + "".join(path_block(*p) for p in hold)
    text += f"{rule}finish report_checks -path_delay max\n{dash}" + "".join(path_block(*p) for p in setup)
    text += f"{rule}finish report_power\n{dash}"
    for corner, total in power:
        text += (f"Corner: {corner}\nGroup                  Internal  Switching    Leakage      Total\n"
                 f"Total                  1.00e-04   1.00e-04   1.00e-07   {total} 100.0%\n")
    return text


def test_known_report():
    figures = flowreport.finish_figures(FINISH)
    assert figures["setup_slack_ns"] == pytest.approx(0.38)
    assert figures["hold_slack_ns"] == pytest.approx(0.11)
    assert figures["setup_corner"] == "slow"
    assert figures["hold_corner"] == "fast"
    assert figures["power_mw"]["slow"] == pytest.approx(1.46)
    assert figures["power_mw"]["fast"] == pytest.approx(2.12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_paths(order):
    setup = [(1.25, "slow"), (0.40, "fast")][::order]
    hold = [(0.30, "slow"), (0.05, "fast")][::order]
    figures = flowreport.finish_figures(report(setup, hold))
    assert figures["setup_slack_ns"] == pytest.approx(0.40)
    assert figures["hold_slack_ns"] == pytest.approx(0.05)


def test_negative_slack():
    figures = flowreport.finish_figures(report([(-0.22, "slow"), (0.5, "fast")], [(0.1, "fast")]))
    assert figures["setup_slack_ns"] == pytest.approx(-0.22)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("finish report_checks -path_delay min\n", "finish report_checks -path_delay mix\n"),
    lambda text: text.replace("slack (MET)", "slack (?)"),
    lambda text: text.replace("worst slack max 0.38", "worst slack max 0.76"),
    lambda text: text.replace("Corner: fast\nGroup", "Corner: fast\nGroop").replace(
        "Total                  1.34e-03", "Totl                  1.34e-03"),
    lambda text: text.split("finish report_power")[0],
    lambda text: "",
    lambda text: text[:len(text) // 3],
])
def test_garbled_report_fails(damage):
    with pytest.raises(flowreport.ReportError):
        flowreport.finish_figures(damage(FINISH))


def test_one_corner_fails():
    with pytest.raises(flowreport.ReportError):
        flowreport.finish_figures(report([(0.4, "slow")], [(0.1, "slow")], power=(("slow", "1.46e-03"),)))


def test_route_violations():
    assert flowreport.route_violations(ROUTE) == 0
    left = ROUTE.replace("Number of violations = 0.", "Number of violations = 3.")
    assert flowreport.route_violations(left) == 3


@pytest.mark.parametrize("log", [
    ROUTE.replace("Complete detail routing", "Stop"),
    "\n".join(line for line in ROUTE.splitlines() if "DRT-0199" not in line),
    "",
])
def test_route_log_fails(log):
    with pytest.raises(flowreport.ReportError):
        flowreport.route_violations(log)


def test_drc_entries():
    text = ("violation type: Metal Spacing\n\tsrcs: net:a net:b\n\tbbox = (0, 0) - (1, 1) on Layer met1\n"
            "violation type: Short\n\tsrcs: net:c net:VPWR\n\tbbox = (2, 2) - (3, 3) on Layer met2\n")
    assert flowreport.drc_entries(text) == 2
    assert flowreport.drc_entries("") == 0


def fake_stage(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "STAGE", tmp_path / "{kind}")
    for kind in ("reports", "logs"):
        (tmp_path / kind).mkdir()
    return tmp_path


def test_stale_report_fails(tmp_path, monkeypatch):
    root = fake_stage(tmp_path, monkeypatch)
    path = root / "reports" / "6_finish.rpt"
    path.write_text(FINISH)
    old = time.time() - 3600
    os.utime(path, (old, old))
    with pytest.raises(flow.BenchError):
        flow.timing(time.time() - 60)
    assert flow.timing(old - 1)["hold_slack_ns"] == pytest.approx(0.11)


def test_missing_report_fails(tmp_path, monkeypatch):
    fake_stage(tmp_path, monkeypatch)
    with pytest.raises(flow.BenchError):
        flow.timing(0)
    with pytest.raises(flow.BenchError):
        flow.routing(0)


def test_routing_count_must_match_drc_report(tmp_path, monkeypatch):
    root = fake_stage(tmp_path, monkeypatch)
    (root / "logs" / "5_2_route.log").write_text(ROUTE)
    (root / "reports" / "5_route_drc.rpt").write_text("")
    assert flow.routing(0) == 0
    (root / "reports" / "5_route_drc.rpt").write_text("violation type: Short\n\tsrcs: net:a\n")
    with pytest.raises(flow.BenchError):
        flow.routing(0)


def test_unknown_gate_outputs_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(flow.shutil, "which", lambda tool: tool)
    monkeypatch.setattr(flow, "run_flow", lambda work: None)
    monkeypatch.setattr(flow, "timing", lambda started: flowreport.finish_figures(FINISH))
    monkeypatch.setattr(flow, "routing", lambda started: 0)
    monkeypatch.setattr(flow, "gate_reset", lambda work, started: 2)
    assert flow.main() == 1
    assert "gate_reset_unknowns = 2" in capsys.readouterr().out
    monkeypatch.setattr(flow, "gate_reset", lambda work, started: 0)
    assert flow.main() == 0


def test_failed_flow_reads_nothing(tmp_path, monkeypatch, capsys):
    def broken(work):
        raise flow.BenchError("the flow failed")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(flow.shutil, "which", lambda tool: tool)
    monkeypatch.setattr(flow, "run_flow", broken)
    assert flow.main() == 1
    assert "setup_slack_ns" not in capsys.readouterr().out
