"""Place and route bench of the control logic"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from sukvane import flowreport, spice
from sukvane.benches import logic

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
STAGE = WORK / "{kind}" / "sky130hd" / "pll_ctrl" / "base"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SETTLE_PS = 3000
TOOLS = ("yosys", "openroad", "klayout", "make", "iverilog", "vvp")


class BenchError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


def stage(kind):
    return Path(str(STAGE).format(kind=kind))


def fresh(path, started):
    """Text of a flow output that this run wrote."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    if path.stat().st_mtime < started:
        raise BenchError(f"{path} is older than this run")
    return path.read_text(errors="replace")


def run_flow(work):
    """Run flow/run.sh and keep its log in the bench folder."""
    say(f"flow: {SCRIPT.relative_to(ROOT)} into {WORK.relative_to(ROOT)}, one thread")
    started = time.time()
    with open(work / "flow.log", "w") as log:
        run = subprocess.run(["bash", str(SCRIPT)], stdout=log, stderr=subprocess.STDOUT,
                             env={**os.environ, "FLOW_WORK": str(WORK), "FLOW_CORES": "1"})
    say(f"flow: exit {run.returncode} after {time.time() - started:.0f} s")
    if run.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").strip().splitlines()[-15:]
        raise BenchError("the flow failed:\n" + "\n".join(tail))


def timing(started):
    text = fresh(stage("reports") / "6_finish.rpt", started)
    try:
        return flowreport.finish_figures(text)
    except flowreport.ReportError as error:
        raise BenchError(f"6_finish.rpt: {error}") from error


def routing(started):
    log = fresh(stage("logs") / "5_2_route.log", started)
    drc = fresh(stage("reports") / "5_route_drc.rpt", started)
    try:
        count = flowreport.route_violations(log)
    except flowreport.ReportError as error:
        raise BenchError(f"5_2_route.log: {error}") from error

    # The DRC report is empty when nothing is left, so it must agree with the log's count
    listed = flowreport.drc_entries(drc)
    if listed != count:
        raise BenchError(f"5_route_drc.rpt lists {listed} violations but the log counts {count}")
    return count


def gate_reset(work, started):
    """Unknown output bits of the final netlist around reset, with the kit's cell models."""
    netlist = stage("results") / "6_final.v"
    fresh(netlist, started)
    models = Path(os.environ["PDK_ROOT"]) / CELL_MODELS
    sources = [models / "primitives.v", models / "sky130_fd_sc_hd.v", netlist]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} does not exist")
    say(f"gate reset test: {netlist.name} with {models}")

    # Build with functional cell models, so that Icarus skips their timing checks
    return logic.reset_test(work, name="gate_reset", label="gate reset test",
                            unknown="unknown after reset in the netlist",
                            environment={"LOGIC_RESET_SETTLE_PS": str(SETTLE_PS)}, sources=sources,
                            defines={"FUNCTIONAL": 1, "UNIT_DELAY": "#1"}, build_name="sim_gate_reset")


def main():
    started = time.time()
    work = Path(os.environ.get("SIGNOFF_DIR", WORK / "bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        say(f"missing tools: {' '.join(missing)}")
        return 1
    if not os.environ.get("PDK_ROOT"):
        say("PDK_ROOT is not set")
        return 1

    # Run the flow, then read each report that this run wrote
    errors = []
    try:
        run_flow(work)
    except BenchError as error:
        errors.append(f"flow: {error}")
    for name, part in (("timing", lambda: timing(started)), ("routing", lambda: routing(started)),
                       ("gate reset", lambda: gate_reset(work, started))):
        if errors and errors[0].startswith("flow:"):
            say(f"{name} not read, because the flow failed")
            continue
        try:
            value = part()
        except Exception as error:
            errors.append(f"{name}: {error}")
            say(f"{name} did not run: {error}")
            continue
        if name == "timing":
            say(f"worst setup path at {value['setup_corner']}, worst hold path at {value['hold_corner']}")
            say(f"setup_slack_ns = {value['setup_slack_ns']:.2f}")
            say(f"hold_slack_ns = {value['hold_slack_ns']:.2f}")
            for corner, milliwatts in sorted(value["power_mw"].items()):
                say(f"logic_power_{corner}_mw = {milliwatts:.3f}")
            say(f"logic_power_mw = {max(value['power_mw'].values()):.3f}")
        elif name == "routing":
            say(f"route_violations = {value}")
        else:
            say(f"gate_reset_unknowns = {value}")

            # No row reads this figure, so the bench itself fails on it
            if value:
                errors.append(f"gate reset: {value} output bits of the final netlist are unknown after reset")

    say(f"flow bench wall time: {time.time() - started:.0f} s")
    spice.print_processor_minutes()
    if errors:
        for error in errors:
            say(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
