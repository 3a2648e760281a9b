#!/usr/bin/env python3
"""Sign-off configuration with the passive crossings"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Passives at the opposite extreme to the transistors
CORNERS = """
# Passive crossings, written by scripts/crossings_config.py
[[corner]]
name = "ss_lowrc"
process = "ss"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_highrc"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"
"""


def crossings_config(source):
    """The configuration text of source with a name of its own and the two passive crossings."""
    text = Path(source).read_text()
    lines = text.splitlines()
    tables = [index for index, line in enumerate(lines) if line.startswith("[")]
    top = lines[:tables[0]] if tables else lines
    include = [index for index, line in enumerate(top) if line.startswith("include = ")]
    if len(include) != 1:
        raise ValueError(f"{source} has no single include line")
    if any(line.startswith("name = ") for line in lines[:include[0] + 1]):
        raise ValueError(f"{source} names itself before its include line")
    lines.insert(include[0] + 1, 'name = "crossings"')
    return "\n".join(lines) + "\n" + CORNERS


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the configuration of the passive crossings")
    parser.add_argument("--source", default=str(ROOT / "signoff" / "sukvane.toml"))
    parser.add_argument("--output", default=str(ROOT / "build" / "crossings.toml"))
    arguments = parser.parse_args(argv)
    text = crossings_config(arguments.source)
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
