#!/usr/bin/env python3
"""Sign-off table of the datasheet"""

import argparse
import csv
import dataclasses
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- datasheet table: begin -->"
END = "<!-- datasheet table: end -->"
CORNER_COLUMNS = ("tt", "ss", "ff")

# View of each bench's figures, by bench name
VIEWS = {
    "vco": "extracted ring, other blocks on their schematics",
    "loop": "extracted ring, other blocks on their schematics",
    "model": "model, fed by the extracted ring and the other blocks' schematics",
    "phases": "extracted ring, schematic converters",
    "converter": "schematic",
    "powerdown": "extracted ring, other blocks on their schematics",
    "logic": "RTL in Icarus against the model",
    "flow": "routed netlist of the logic",
    "ring": "extracted ring",
    "lane": "extracted ring, other blocks on their schematics, met3 lane lines and sampler pins",
}


class DatasheetError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    bench: str
    unit: str
    about: str
    stretch: bool
    limit: str = ""
    status: str = ""
    pending: str = ""
    values: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Run:
    name: str
    folder: Path
    verdict: str
    version: str
    figures: dict
    inputs: dict
    corners: list
    rows: list


def read_json(path):
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: unreadable report ({error})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: the report is not a JSON object")
    return data


def source_text(path, commit):
    """A project file as the commit holds it, or as it stands where no commit is given."""
    if commit is None:
        try:
            return (ROOT / path).read_text()
        except OSError as error:
            raise DatasheetError(f"{path}: unreadable ({error})") from None
    shown = subprocess.run(["git", "-C", str(ROOT), "show", f"{commit}:{path}"], capture_output=True)
    if shown.returncode:
        raise DatasheetError(f"{path} of commit {commit}: {shown.stderr.decode().strip()}")
    return shown.stdout.decode()


def read_config(path, commit, seen=()):
    """Corners and [[spec]] rows of a configuration, the included files' first."""
    if str(path) in seen:
        raise DatasheetError(f"{path} includes itself")
    try:
        config = tomllib.loads(source_text(path, commit))
    except ValueError as error:
        raise DatasheetError(f"{path}: unreadable configuration ({error})") from None
    corners, specs = [], []
    included = config.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        more_corners, more_specs = read_config(other, commit, (*seen, str(path)))
        corners += more_corners
        specs += more_specs
    known = {corner["name"] for corner in corners}
    corners += [corner for corner in config.get("corner", []) if corner.get("name") not in known]
    return corners, specs + config.get("spec", [])


def table_lines(path):
    """Cells of every row of sign-off's spec/table.md."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: unreadable table ({error})") from None
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst |"):
        raise DatasheetError(f"{path}: no table header")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: a table line has {len(cells)} cells, not 8: {line!r}")
        rows.append(cells)
    return rows


def read_values(path):
    try:
        with open(path, newline="") as stream:
            lines = list(csv.DictReader(stream))
    except (OSError, csv.Error) as error:
        raise DatasheetError(f"{path}: unreadable values ({error})") from None
    if lines and set(lines[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path}: unexpected columns {sorted(lines[0])}")
    values = {}
    for line in lines:
        try:
            number = float(line["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: {line['row']} at {line['where']} has no number: {line['value']!r}") from None
        values.setdefault(line["row"], []).append((number, line["where"]))
    return values


def read_run(folder, config_path, views, commit):
    """One configuration's finished run, every row placed. The configuration is read as the run's
    commit holds it, unless its file is given."""
    report = read_json(folder / "report.json")
    name = report.get("name")
    checks = report.get("checks")
    if not isinstance(name, str) or not isinstance(checks, dict) or "verdict" not in report:
        raise DatasheetError(f"{folder}/report.json: no name, verdict or checks")
    if report["verdict"] not in ("PASS", "OPEN", "FAIL") or report.get("not_run"):
        raise DatasheetError(f"{folder}/report.json: a {report['verdict']} run with {report.get('not_run') or 'no'} "
                             "checks left out is no whole run")
    spec = checks.get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{folder}/report.json: no spec check")

    # Read the configuration's rows, in sign-off's order
    if config_path:
        corners, specs = read_config(config_path, None)
    else:
        corners, specs = read_config(f"signoff/{name}.toml", commit)
    rows = []
    for entry in specs:
        bench = str(entry.get("figure", "")).rpartition(".")[0]
        if bench not in views:
            raise DatasheetError(f"{name}: row {entry.get('name')} comes from bench {bench!r}, which has no view")
        rows.append(Row(entry["name"], bench, entry.get("unit", ""), entry.get("about") or entry["name"],
                        bool(entry.get("stretch"))))

    # Take each limit and status from sign-off's table
    lines = table_lines(folder / "spec" / "table.md")
    if [line[0] for line in lines] != [row.about for row in rows]:
        raise DatasheetError(f"{folder}/spec/table.md does not list the rows of {name} in their order")
    for row, line in zip(rows, lines):
        row.limit, row.status = line[1], line[7]

    # Mark the pending rows from the report's items
    by_name = {row.name: row for row in rows}
    for item in spec["items"]:
        base = item.get("name", "").split("/")[0]
        if item.get("name") == "corners":
            continue
        if base not in by_name:
            raise DatasheetError(f"{name}: spec item {item.get('name')!r} is no row of the configuration: {item.get('text')}")
        if item.get("status") != "pass":
            by_name[base].pending = item.get("pending", "")
            if not by_name[base].pending and by_name[base].status == "met":
                raise DatasheetError(f"{name}: row {base} fails as {item.get('text')!r} but its table says met")

    # Collect the figures at each corner
    values = read_values(folder / "spec" / "values.csv")
    if unknown := set(values) - set(by_name):
        raise DatasheetError(f"{name}: values of unknown rows {sorted(unknown)}")
    for row in rows:
        row.values = values.get(row.name, [])
        if not row.values and not row.pending:
            raise DatasheetError(f"{name}: row {row.name} has no figure and is not pending ({row.status})")
    return Run(name, folder, report["verdict"], str(report.get("version", "")), report.get("figures", {}),
               report.get("inputs", {}), corners, rows)


def check_commit(run, commit):
    """The run read the committed files of this commit."""
    for path, digest in run.inputs.items():
        listed = subprocess.run(["git", "-C", str(ROOT), "ls-tree", "--name-only", commit, "--", path],
                                capture_output=True, text=True)
        if listed.returncode:
            raise DatasheetError(f"commit {commit} is unknown: {listed.stderr.strip()}")
        if not listed.stdout.strip():
            continue
        blob = subprocess.run(["git", "-C", str(ROOT), "show", f"{commit}:{path}"], capture_output=True, check=True).stdout
        if hashlib.sha256(blob).hexdigest() != digest:
            raise DatasheetError(f"{run.folder}: the run read another {path} than commit {commit} holds")


def number(value):
    return f"{value:.5g}"


def place(where):
    """Corner, condition and sample of one printed value's place."""
    match = re.fullmatch(r"(\w+)((?: [\w.]+=[-\w.]+)*)(?: sample (\d+)|, ([\w/]+) of (\d+) samples)?", where)
    if not match:
        raise DatasheetError(f"a value's place {where!r} can't be read")
    corner, changes, sample, statistic, count = match.groups()
    return corner, changes.strip(), sample, statistic, count


def corner_cell(row, corner):
    groups = {}
    for value, where in row.values:
        found, changes, sample, statistic, count = place(where)
        if found == corner:
            groups.setdefault((changes, statistic, count), []).append((value, sample))
    cells = []
    for (changes, statistic, count), pairs in groups.items():
        numbers = [value for value, _ in pairs]
        text = number(numbers[0]) if len(set(numbers)) == 1 else f"{number(min(numbers))} to {number(max(numbers))}"
        samples = {sample for _, sample in pairs if sample}
        if statistic:
            text += f" ({statistic} of {count} samples)"
        elif samples:
            text += f" over {len(samples)} samples"
        if changes:
            text += f" at {changes.replace(' ', ', ')}"
        cells.append(text)
    return "; ".join(cells)


def status_cell(row):
    words = row.status.replace("(stretch)", "").strip()
    if row.pending:
        words += ", pending"
    return words + ", stretch" * row.stretch


def escape(text):
    return text.replace("|", r"\|")


def corner_words(corner):
    parts = [f"{corner['vdd']} V", f"{corner['temp']} °C"]
    if corner.get("res"):
        parts.append(f"{corner['res']} R and C")
    return f"{corner['name']} ({corner['process']}, {', '.join(parts)})"


def pending_rows(path):
    """(key, reason) of every open item, as sign-off reads them."""
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: {key} has no reason")
        rows.append((key, reason.strip()))
    return rows


def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def open_items(pending, runs):
    lines = []
    for key, reason in pending:
        parts = key.split(":", 2)
        if len(parts) == 1:
            lines.append((key, "pending", "none", reason))
            continue
        run = next((run for run in runs if run.name == parts[0]), None)
        if run is None:
            raise DatasheetError(f"open item {key} names no run that was given")
        if parts[1] != "spec":
            lines.append((key, "pending", "none", reason))
            continue
        chosen = [row for row in run.rows if len(parts) == 3 and matches(parts[2], row.name)]
        if not chosen:
            raise DatasheetError(f"open item {key} names no row of {run.name}")
        for row in chosen:
            figure = run.figures.get(f"spec.{row.name}")
            shown = f"{number(figure)} {row.unit}".strip() if isinstance(figure, (int, float)) else "none"
            words = row.status if row.pending else f"{row.status}, yet listed as pending"
            lines.append((f"{run.name}:spec:{row.name}", words, shown, reason))
    return lines


def render(runs, pending, commit, views):
    verdicts = " and ".join(f"`signoff run signoff/{run.name}.toml` ended SIGNOFF {run.verdict}" for run in runs)
    version = runs[0].version
    out = [
        f"This part is generated by `scripts/datasheet.py` from the sign-off run of commit {commit}"
        f" (signoff {version}), in which {verdicts}. Rerun `make datasheet` in place of editing it.",
        "",
        "| Row | Limit | " + " | ".join(CORNER_COLUMNS) + " | Status | Run, view |",
        "|---|---|" + "---|" * len(CORNER_COLUMNS) + "---|---|",
    ]
    for run in runs:
        for row in run.rows:
            columns = {place(where)[0] for _, where in row.values}
            if extra := columns - set(CORNER_COLUMNS):
                raise DatasheetError(f"{run.name}: row {row.name} has figures at {sorted(extra)}, which the table has no column for")
            limit = f"{row.limit} {row.unit}".strip() if row.limit != "no limit" else "none"
            bench = f"{row.bench} bench" + (f" of {run.name}" if run.name != runs[0].name else "")
            about = row.about.split(". ")[0]
            cells = [f"`{row.name}`: {about}", limit, *[corner_cell(row, corner) for corner in CORNER_COLUMNS],
                     status_cell(row), f"{bench}, {views[row.bench]}"]
            out.append("| " + " | ".join(escape(cell) for cell in cells) + " |")
    out.append("")
    for run in runs:
        out.append(f"The corners of `signoff/{run.name}.toml` are " + ", ".join(map(corner_words, run.corners)) + ".")
        out.append("")
    out += ["| Open item | Status | Worst figure of this run | Reason |", "|---|---|---|---|"]
    out += ["| " + " | ".join(escape(cell) for cell in line) + " |" for line in open_items(pending, runs)]
    return "\n".join(out)


def write_between_markers(doc, text):
    try:
        content = doc.read_text()
    except OSError as error:
        raise DatasheetError(f"{doc}: unreadable ({error})") from None
    if content.count(BEGIN) != 1 or content.count(END) != 1 or content.index(BEGIN) > content.index(END):
        raise DatasheetError(f"{doc}: needs exactly one {BEGIN} ahead of one {END}")
    head, rest = content.split(BEGIN)
    _, tail = rest.split(END)
    doc.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--commit", required=True, help="commit of the sign-off run")
    parser.add_argument("--run", type=Path, action="append", required=True,
                        help="a finished run's folder, build/signoff/NAME; the first is the main one")
    parser.add_argument("--config", action="append", default=[], metavar="NAME=PATH",
                        help="configuration of run NAME, signoff/NAME.toml unless given")
    parser.add_argument("--view", action="append", default=[], metavar="BENCH=WORDS", help="view of a bench's figures")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--no-commit-check", action="store_true",
                        help="skip comparing the run's inputs with the commit's files")
    arguments = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", arguments.commit):
        parser.error(f"--commit takes a commit hash, not {arguments.commit!r}")

    try:
        # Read the views and configurations
        views = dict(VIEWS)
        for entry in arguments.view:
            bench, _, words = entry.partition("=")
            if not words:
                raise DatasheetError(f"--view {entry!r} is not BENCH=WORDS")
            views[bench] = words
        configs = {}
        for entry in arguments.config:
            name, _, path = entry.partition("=")
            if not path:
                raise DatasheetError(f"--config {entry!r} is not NAME=PATH")
            configs[name] = Path(path).resolve()

        # Read the runs
        runs = []
        for folder in arguments.run:
            print(f"reading {folder} ...", flush=True)
            name = read_json(folder / "report.json").get("name")
            run = read_run(folder, configs.get(name), views, arguments.commit)
            if not arguments.no_commit_check:
                check_commit(run, arguments.commit)
            print(f"{run.name}: SIGNOFF {run.verdict}, {len(run.rows)} rows, "
                  f"{sum(bool(row.pending) for row in run.rows)} pending", flush=True)
            runs.append(run)

        # Write the table into the datasheet
        text = render(runs, pending_rows(arguments.pending), arguments.commit, views)
        write_between_markers(arguments.doc, text)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote the sign-off table of commit {arguments.commit} into {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
