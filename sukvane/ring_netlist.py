"""Ring core netlist"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RING = ROOT / "circuits" / "ring_core.spice"
SUBCKT = "ring_core"
BIAS_NODES = ("vbf", "vbn", "vbp")
TAIL = re.compile(r"^xtail[a-z]*1$", re.IGNORECASE)


class RingNetlistError(ValueError):
    pass


def _text(text):
    return RING.read_text() if text is None else text


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def body(text=None):
    """The .subckt line's ports and the device lines of ring_core."""
    ports, devices, inside = None, [], False
    for line in logical_lines(_text(text)):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == SUBCKT:
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = True
        elif inside and words[0].lower() == ".ends":
            return ports, devices
        elif inside:
            devices.append(line)
    raise RingNetlistError(f"no whole .subckt {SUBCKT} in the netlist")


def ports(text=None):
    return body(text)[0]


def bias_nodes(text=None):
    """Those of vbf, vbn and vbp that are ports of ring_core, in that order."""
    found = [node for node in BIAS_NODES if node in ports(text)]
    if "vbn" not in found or "vbp" not in found:
        raise RingNetlistError(f"{SUBCKT} has no vbn or vbp port")
    return found


def stage_tails(text=None):
    """Names of the first stage's tail devices (Xtail1, or Xtailf1 and Xtailt1)."""
    tails = [line.split()[0] for line in body(text)[1] if TAIL.match(line.split()[0])]
    if not tails:
        raise RingNetlistError(f"{SUBCKT} has no tail device in its first stage")
    return tails


def instance_nets(line, text=None):
    """{port: net} of one ring_core instance line."""
    words = line.split()
    names = ports(text)
    if len(words) != len(names) + 2 or words[-1].lower() != SUBCKT:
        raise RingNetlistError(f"'{line}' is no instance of the {len(names)}-port {SUBCKT}")
    return dict(zip(names, words[1:-1]))


def instance_index(lines):
    """Index of the only ring_core instance among deck lines."""
    found = [index for index, line in enumerate(lines)
             if line.strip() and line.split()[0][0].lower() == "x" and line.split()[-1].lower() == SUBCKT]
    if len(found) != 1:
        raise RingNetlistError(f"the deck holds {len(found)} instances of {SUBCKT}, not one")
    return found[0]
