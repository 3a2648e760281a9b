"""OpenROAD flow reports"""

import re

CORNERS = ("slow", "fast")
RULE = "=" * 20
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
CORNER = re.compile(r"^Corner:\s*(\S+)\s*$", re.MULTILINE)
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(RuntimeError):
    pass


def sections(text):
    """Split a finish report into its sections, keyed by their title line."""
    found = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if lines[index].startswith(RULE) and index + 2 < len(lines) and lines[index + 2].startswith("-" * 20):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not lines[index].startswith(RULE):
                body.append(lines[index])
                index += 1
            found[title] = "\n".join(body)
        else:
            index += 1
    if not found:
        raise ReportError("the finish report holds no section")
    return found


def section(found, title):
    if title not in found:
        raise ReportError(f"the finish report has no section '{title}'")
    return found[title]


def worst_slack(body, title):
    """Smallest slack of the paths in one report_checks section, and the corners they name."""
    slacks = [float(value) for value, _ in SLACK.findall(body)]
    if not slacks:
        raise ReportError(f"no slack in '{title}'")
    corners = set(CORNER.findall(body))
    if not corners:
        raise ReportError(f"no corner named in '{title}'")
    return min(slacks), corners


def power_by_corner(body):
    """Total power of each corner in the report_power section, in watts."""
    power = {}
    for block in re.split(r"^(?=Corner:)", body, flags=re.MULTILINE):
        name = CORNER.search(block)
        if not name:
            continue
        total = re.search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s", block, re.MULTILINE)
        if not total:
            raise ReportError(f"no total power for corner {name.group(1)}")
        power[name.group(1)] = float(total.group(1))
    return power


def finish_figures(text, prefix="finish"):
    """Setup and hold slack in ns and power in mW from the flow's 6_finish.rpt."""
    found = sections(text)

    # Worst paths over every corner, derated
    setup, setup_corners = worst_slack(section(found, f"{prefix} report_checks -path_delay max"), "max")
    hold, hold_corners = worst_slack(section(found, f"{prefix} report_checks -path_delay min"), "min")

    # Cross-check setup with the rounded worst slack
    summary = re.search(rf"^worst slack max\s+({NUMBER})\s*$", section(found, f"{prefix} report_worst_slack"),
                        re.MULTILINE)
    if not summary:
        raise ReportError("no 'worst slack max' line")
    if abs(float(summary.group(1)) - setup) > 0.006:
        raise ReportError(f"worst slack max {summary.group(1)} disagrees with the worst setup path {setup}")

    # Power of both corners
    power = power_by_corner(section(found, f"{prefix} report_power"))
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise ReportError(f"no power for corner {' '.join(missing)}, so the flow did not time both corners")
    unknown = (setup_corners | hold_corners) - set(CORNERS)
    if unknown:
        raise ReportError(f"paths of an unexpected corner: {' '.join(sorted(unknown))}")
    return {
        "setup_slack_ns": setup,
        "setup_corner": " ".join(sorted(setup_corners)),
        "hold_slack_ns": hold,
        "hold_corner": " ".join(sorted(hold_corners)),
        "power_mw": {corner: 1000 * watts for corner, watts in power.items()},
    }


def route_violations(log):
    """Violations left by detailed routing, from the last count of its log."""
    done = log.rfind("Complete detail routing")
    if done < 0:
        raise ReportError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", log[:done])
    if not counts:
        raise ReportError("detailed routing printed no violation count")
    return int(counts[-1])


def drc_entries(text):
    """Violations listed in detailed routing's DRC report."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
