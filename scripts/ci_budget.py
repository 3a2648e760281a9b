#!/usr/bin/env python3
"""Processor time of CI"""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_min\s*=\s*(\S+)\s*$", re.MULTILINE)


class BudgetError(RuntimeError):
    pass


def cpu_minutes(text, where):
    """The one cpu_min figure that a command bench printed in its log."""
    found = CPU_LINE.findall(text)
    if not found:
        raise BudgetError(f"{where} prints no cpu_min")
    if len(found) > 1:
        raise BudgetError(f"{where} prints cpu_min {len(found)} times")
    try:
        value = float(found[0])
    except ValueError as error:
        raise BudgetError(f"{where} prints cpu_min = {found[0]}, not a number") from error
    if not value >= 0 or value == float("inf"):
        raise BudgetError(f"{where} prints cpu_min = {found[0]}")
    return value


def bench_table(folder):
    """(run, minutes) of every command bench's log under folder, in path order."""
    folder = Path(folder)
    logs = sorted(path for path in folder.rglob("command.log") if path.is_file())
    if not logs:
        raise BudgetError(f"no command bench log under {folder}")
    return [(str(path.parent.relative_to(folder)), cpu_minutes(path.read_text(errors="replace"), path))
            for path in logs]


def run_measured(command, record):
    """Run command, write its processes' processor minutes to record, and return its exit code.

    Children reaped before the command count in RUSAGE_CHILDREN too, so only the rise is taken."""
    before = children_seconds()
    code = subprocess.run(command).returncode
    Path(record).write_text(f"{(children_seconds() - before) / 60:.3f}\n")
    return code


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="processor time of CI")
    commands = parser.add_subparsers(dest="action", required=True)
    run = commands.add_parser("run", help="run a command and record its processor minutes")
    run.add_argument("record")
    run.add_argument("command", nargs=argparse.REMAINDER)
    table = commands.add_parser("table", help="print every command bench's cpu_min and their sum")
    table.add_argument("folder")
    arguments = parser.parse_args(argv)

    if arguments.action == "run":
        command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
        if not command:
            parser.error("no command to run")
        return run_measured(command, arguments.record)

    # Print the table of command benches
    try:
        rows = bench_table(arguments.folder)
    except BudgetError as error:
        print(f"processor table failed: {error}")
        return 1
    print(f"{'run':<50} {'cpu_min':>8}")
    for name, minutes in rows:
        print(f"{name:<50} {minutes:8.1f}")
    print(f"{'sum of command benches':<50} {sum(minutes for _, minutes in rows):8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
