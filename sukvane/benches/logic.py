"""Control logic bench"""

import ast
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from sukvane import spice

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "pll_ctrl.sv"
TESTS = ROOT / "tests" / "logic"
TOP = "pll_ctrl"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TOOLS = ("iverilog", "vvp", "yosys")


class BenchError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


def liberty():
    """The typical sky130_fd_sc_hd Liberty, found through PDK_ROOT alone."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    path = Path(kit) / LIBERTY
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    return path


def case_names(path):
    """Names of the functions that the cases module decorates with case."""
    tree = ast.parse(path.read_text())
    return [node.name for node in tree.body
            if isinstance(node, ast.AsyncFunctionDef)
            and any(isinstance(item, ast.Name) and item.id == "case" for item in node.decorator_list)]


def read_records(path):
    if not path.is_file():
        raise BenchError(f"the cases wrote no results ({path})")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            records[entry["case"]] = entry
            int(entry["failed"]), int(entry["passed"])
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"{path} line {number} can't be read: {error}") from error
    return records


def failed_tests(results_xml):
    """Names of the cocotb tests that the results file marks as failed or errored."""
    import xml.etree.ElementTree as ElementTree
    if not results_xml.is_file():
        raise BenchError(f"cocotb wrote no results file ({results_xml})")
    failed, seen = set(), set()
    for test in ElementTree.parse(results_xml).iter("testcase"):
        name = test.get("name")
        seen.add(name)
        if test.find("failure") is not None or test.find("error") is not None:
            failed.add(name)
    return seen, failed


def simulate(module, work, environment, sources=(RTL,), defines=None, build_name=None):
    """Build pll_ctrl from sources under Icarus and run one cocotb module on it."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    build = work / (build_name or f"sim_{module}")
    runner.build(sources=list(sources), hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"),
                 defines=dict(defines or {}), always=True, log_file=build / "build.log")
    results = build / "results.xml"
    results.unlink(missing_ok=True)

    # The runner hands this process's sys.path to the simulator's Python
    for folder in (str(ROOT), str(TESTS)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build, test_dir=build,
                results_xml=str(results), seed=1, log_file=build / "sim.log",
                extra_env=environment)
    return results


def reset_test(work, name="reset", label="reset test", unknown="unknown after reset", environment=None,
               **build):
    """Unknown output bits of pll_ctrl around reset, from the RTL or from the sources in build."""
    say(f"{label}: Icarus, rst_n held low for 8 cycles, then 256 cycles")
    path = work / f"{name}.json"
    path.unlink(missing_ok=True)
    results = simulate("reset_check", work, {"LOGIC_RESET_RESULTS": str(path), **(environment or {})}, **build)
    seen, _ = failed_tests(results)
    if "reset_outputs" not in seen or not path.is_file():
        raise BenchError(f"the {label} did not run to its end")
    data = json.loads(path.read_text())
    if data.get("samples", 0) < 200:
        raise BenchError(f"the {label} took only {data.get('samples')} samples")
    for bit in data["unknown"]:
        say(f"{unknown}: {bit}")
    return len(data["unknown"])


def cases(work):
    """Failed checks of the closed-loop cases."""
    names = case_names(TESTS / "cases.py")
    if not names:
        raise BenchError("tests/logic/cases.py holds no case")
    say(f"cases: {len(names)} under Icarus against the loop model: {' '.join(names)}")

    # Load the recorded parameter sets first, so that a missing one stops the cases
    for folder in (str(ROOT), str(TESTS)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    import loopsets
    for corner in loopsets.CORNERS:
        try:
            params = loopsets.corner(corner)
        except Exception as error:
            raise BenchError(f"no loop parameters for {corner}: {error}") from error
        say(f"parameters {corner}: {params.run}")
    path = work / "cases.jsonl"
    path.unlink(missing_ok=True)
    results = simulate("cases", work, {"LOGIC_RESULTS": str(path)})
    seen, failed = failed_tests(results)
    records = read_records(path)
    missing = [name for name in names if name not in records or name not in seen]
    if missing:
        raise BenchError(f"cases that did not run: {' '.join(missing)}")

    failures = 0
    for name in names:
        entry = records[name]
        count = entry["failed"]
        if name in failed and count == 0:
            count = 1
        failures += count
        say(f"case {name}: {entry['passed']} passed, {count} failed")
        for message in entry["messages"]:
            say(f"  {message}")
    return failures


def synthesise(work):
    """Map pll_ctrl to sky130_fd_sc_hd and count its cells."""
    lib = liberty()
    say(f"synthesis: Yosys to {lib.name}")
    stat = work / "synth_stat.json"
    netlist = work / "pll_ctrl.synth.v"
    stat.unlink(missing_ok=True)
    script = "\n".join([
        f"read_liberty -lib {lib}",
        f"read_slang {RTL}",
        f"synth -flatten -top {TOP}",
        f"dfflibmap -liberty {lib}",
        f"abc -liberty {lib} -dont_use sky130_fd_sc_hd__lpflow_*",
        "hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean",
        "check -assert",
        "select -assert-none t:$*",
        f"tee -q -o {stat} stat -json -liberty {lib}",
        f"write_verilog -noattr {netlist}",
    ])
    (work / "synth.ys").write_text(script + "\n")
    run = subprocess.run(["yosys", "-q", "-l", str(work / "synth.log"), "-s", str(work / "synth.ys")],
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise BenchError(f"Yosys failed: {(run.stderr or run.stdout).strip()[-2000:]}")
    try:
        module = json.loads(stat.read_text())["modules"][f"\\{TOP}"]
        cells = int(module["num_cells"])
        area = float(module["area"])
        types = module["num_cells_by_type"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"the cell statistics can't be read: {error}") from error
    unmapped = [name for name in types if not name.startswith("sky130_fd_sc_hd__")]
    if unmapped or cells <= 0:
        raise BenchError(f"unmapped cells left: {' '.join(unmapped) or 'none mapped'}")
    flops = sum(count for name, count in types.items() if "__df" in name)
    say(f"synthesis: {cells} cells, {flops} flip-flops, {area:.0f} um2")
    return cells, area


def main():
    started = time.time()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "run")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        say(f"missing tools: {' '.join(missing)}")
        return 1

    # Run every part, and print a figure only for a part that ran
    errors = []
    for name, part in (("reset", reset_test), ("synthesis", synthesise), ("cases", cases)):
        try:
            value = part(work)
        except Exception as error:
            errors.append(f"{name}: {error}")
            say(f"{name} did not run: {error}")
            continue
        if name == "reset":
            say(f"reset_unknown_outputs = {value}")
        elif name == "synthesis":
            say(f"synth_cells = {value[0]}")
            say(f"synth_area_um2 = {value[1]:.1f}")
        else:
            say(f"failures = {value}")

    say(f"logic bench wall time: {time.time() - started:.0f} s")
    spice.print_processor_minutes()
    if errors:
        for error in errors:
            say(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
