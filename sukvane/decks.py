"""Block decks at a corner"""

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

from sukvane import spice
from sukvane.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff", "sukvane.toml")

# Figures that each deck and its post script must print
FIGURES = {
    "pfd": ["reset_gate_to_release_ps", "fine_pulse_ps", "fine_skew_ps", "dead_zone_ps",
            "dead_zone_centre_ps", "pfd_gain_ua"],
    "pump": ["fine_up_ua", "fine_dn_ua", "coarse_up_ua", "coarse_dn_ua", "fine_off_ua",
             "coarse_off_ua", "fine_leak_ua", "r1_kohm", "icp_r1_v", "ratio_min", "ratio_max",
             "window_dev_pct", "up_dn_mismatch_pct"],
    "range": ["enter_fine_pct", "leave_fine_pct", "ripple_mv", "preset_ok", "enter_fine_acq4_pct",
              "leave_fine_acq4_pct", "ripple_acq4_mv", "hysteresis_acq4_mv"],
    "div": ["max_clock_mhz", "max_clock_n6_mhz", "max_clock_n7_mhz", "max_clock_n8_mhz"],
    "filter": ["r1_kohm", "c1_pf", "c2_pf"],
}

# Start-up lines as signoff writes them for every run
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]

# Log lines that void a run, as signoff reads them
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"Message: .*(failed to|cannot open|mismatched)|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname|"
                   r"unknown subckt|no such vector", re.MULTILINE | re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*\.?meas(ure)?\s+\w+\s+(\S+).*failed!|^(\w+)\s*=\s*failed\s*$",
                            re.MULTILINE | re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# Lines of a deck that load kit models, which the corner header replaces
KIT_MODELS = re.compile(r"/libs\.tech/|/libs\.ref/|/sky130_fd_pr/|sky130\.lib\.spice$")


def parse_figures(text):
    """{name: [values in print order]} of every line 'name = number' in a log.

    Anything after the number (a measure's targ= and trig=) is ignored. A
    name whose value is not a finite number raises SpiceError."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[3].strip() == "bytes.":
            continue
        word = match[2].rstrip(",")
        if not NUMBER.fullmatch(word):
            if word.lower() in ("nan", "inf", "-inf", "failed"):
                raise SpiceError(f"{match[1]} has no value ({word})")
            continue
        value = float(word)
        if not math.isfinite(value):
            raise SpiceError(f"{match[1]} is not finite")
        figures.setdefault(match[1], []).append(value)
    return figures


def check_log(text, what):
    """Raise SpiceError on an ngspice error or a failed measure in a log."""
    failed = FAILED_MEASURE.search(text)
    if failed:
        raise SpiceError(f"{what}: the measure {failed[2] or failed[3]} failed")
    error = ERROR.search(text)
    if error:
        # Report the line of the match's first word, since a leading \s* can span empty lines
        found = error.start() + len(error.group(0)) - len(error.group(0).lstrip())
        line = text[text.rfind("\n", 0, found) + 1:text.find("\n", found)]
        raise SpiceError(f"{what}: ngspice reported '{line.strip()}'")
    if "Doing analysis at TEMP" not in text:
        raise SpiceError(f"{what}: ngspice ran no analysis")


def bench_settings(name, root=ROOT):
    """The [[bench]] entry of name in the sign-off configuration."""
    config = Path(root) / CONFIG
    try:
        table = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{config} can't be read: {error}") from error
    for entry in table.get("bench", []):
        if entry.get("name") == name:
            if entry.get("deck") != f"benches/{name}.sp":
                raise SpiceError(f"bench {name} in {config} does not run benches/{name}.sp")
            return entry
    raise SpiceError(f"{config} has no bench {name}")


def deck_body(path, vdd, root=ROOT):
    """The deck's lines less its title, .end and any line that loads kit models, with {vdd} filled in."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    lines = path.read_text().replace("$ROOT", str(root)).splitlines()
    if not lines or lines[0].startswith("."):
        raise SpiceError(f"{path} has no title line")
    body = []
    for line in lines[1:]:
        word = line.strip().lower()
        if word == ".end":
            continue
        include = re.match(r"""\s*\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", line, re.IGNORECASE)
        if include:
            target = os.path.expandvars(include[2])
            if KIT_MODELS.search(target):
                continue
            raise SpiceError(f"{path} includes {include[2]}, which a block deck must not")
        body.append(line.replace("{vdd}", f"{vdd:g}"))
    return body


def _ngspice(name, folder):
    """Run ngspice on folder/run.sp; return stdout and stderr."""
    print(f"running {name} deck in {folder}", flush=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(spice.ngspice_command("-b", "run.sp"), cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {result.returncode}, see {folder / 'run.log'}")
    return result.stdout, result.stderr


def _shared_run(name, folder, text, spiceinit):
    """stdout and stderr of the deck in folder, from the run cache where SUKVANE_CACHE_DIR is set.

    A stored run is kept with every file that ngspice wrote into the deck's folder."""
    shared = spice.shared_entry(text, folder, "\n".join(spiceinit), outputs=())
    if shared is None:
        return _ngspice(name, folder)
    entry, _ = shared
    own = {"run.sp", "run.log", "post.log", ".spiceinit"}
    with entry:
        streams = entry.load(folder=folder)
        if streams is not None:
            print(f"reused {name} deck in {folder} from an identical run", flush=True)
            spice.count_reused()
            (folder / "run.log").write_text(streams[0])
            return streams
        before = {path.name: path.stat().st_mtime_ns for path in folder.iterdir()}
        stdout, stderr = _ngspice(name, folder)
        written = sorted(path for path in folder.iterdir() if path.is_file() and path.name not in own
                         and before.get(path.name) != path.stat().st_mtime_ns)
        check_log(stdout + stderr, name)
        entry.store(written, stdout, stderr)
        return stdout, stderr


def run_deck(name, folder, vdd, includes, root=ROOT):
    """Run benches/NAME.sp as signoff does at the corner that includes give, and return its figures.

    includes holds the .include lines of $SIGNOFF_HEADER and $SIGNOFF_NETLIST
    (from spice.signoff_includes()), so the caller's netlist must hold every
    cell that the deck instantiates. The deck's post script, if its bench has
    one, runs from the project's root with SIGNOFF_DIR set to folder. The
    result maps each figure to its values in print order. Any ngspice error,
    failed measure, failed post script or missing figure raises SpiceError.

    Figures of each deck:

    ======  ==================================================================
    pfd     reset_gate_to_release_ps (upc and dnc pulse at zero offset, from
            both flops set to their reset's release), fine_pulse_ps,
            fine_skew_ps, dead_zone_ps, dead_zone_centre_ps, pfd_gain_ua
    pump    fine_up_ua, fine_dn_ua, coarse_up_ua, coarse_dn_ua (code 01 at
            0.9 V), fine_off_ua, coarse_off_ua, fine_leak_ua (current that the
            idle, enabled fine pump sinks from vctrl), r1_kohm, icp_r1_v,
            ratio_min, ratio_max, window_dev_pct, up_dn_mismatch_pct, and
            {fine,coarse}_{up,dn}_c{code}_{mV}_ua for every code and level
    range   enter_fine_pct, leave_fine_pct, ripple_mv, preset_ok, and in the
            divided mode enter_fine_acq4_pct, leave_fine_acq4_pct,
            ripple_acq4_mv (at the comparator's input) and hysteresis_acq4_mv
    div     max_clock_mhz (least over the ratios), max_clock_n6_mhz,
            max_clock_n7_mhz, max_clock_n8_mhz
    filter  r1_kohm, c1_pf, c2_pf
    ======  ==================================================================
    """
    if name not in FIGURES:
        raise SpiceError(f"no deck {name}")
    root = Path(root)
    settings = bench_settings(name, root)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Write the deck as signoff does, with the corner's header and cells first
    body = deck_body(root / settings["deck"], vdd, root)
    text = "\n".join([f"* {name} deck", includes, *body, f".param vdd={vdd:g}", ".end", ""])
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT + [f"setcs sourcepath = ( $sourcepath '{root}' )"]) + "\n")

    # Run ngspice in the deck's folder, or take an identical earlier run's result
    # The source path line names the project's root, which the deck never reads, since
    # deck_body lets no include through but the kit's models.
    stdout, stderr = _shared_run(name, folder, text, SPICEINIT)
    log = stdout + stderr
    check_log(log, name)
    figures = parse_figures(stdout)

    # Run the post script on what the deck wrote
    if "post" in settings:
        print(f"running {name} post script", flush=True)
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{vdd:g}")
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", settings["post"]], cwd=root,
                              env=environment, capture_output=True, text=True)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise SpiceError(f"{name}: post script exited {done.returncode}, see {folder / 'post.log'}")
        for figure, values in parse_figures(done.stdout).items():
            figures.setdefault(figure, []).extend(values)

    missing = [figure for figure in FIGURES[name] if figure not in figures]
    if missing:
        raise SpiceError(f"{name}: no value of {', '.join(missing)}")
    return figures
