"""ngspice runner"""

import os
import re
import resource
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sukvane import runcache, slot

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set wr_singlescale
set wr_vecnames
"""

# Lines that ngspice prints for a broken run while still exiting 0
FATAL = re.compile(r"^(Error|ERROR)\b|could not find a valid modelname|"
                   r"unknown subckt|timestep too small|"
                   r"simulation\(s\) aborted|no such vector", re.MULTILINE)


KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Niceness of the runs that a bench starts side by side
# Long single runs (a whole loop, a step) keep the normal priority, so that on a full machine
# they are not slowed by the many short runs of the parallel sweeps.
POOL_NICENESS = 10
_pool = threading.local()
_reused = [0]
_reused_lock = threading.Lock()


class SpiceError(RuntimeError):
    pass


class SpiceTimeout(SpiceError):
    pass


def signoff_includes():
    """Return the .include lines for the corner header and the cell netlist."""
    lines = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(key)
        if not path or not Path(path).is_file():
            raise SpiceError(f"{key} is not set to a readable file")
        lines.append(f".include {path}")
    return "\n".join(lines)


def kit_root():
    """Return the folder that $PDK_ROOT names, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set; it must name the folder that holds the kit")
    if not Path(root).is_dir():
        raise SpiceError(f"PDK_ROOT names {root}, which is no folder")
    return Path(root)


def kit_cells():
    """Return the .include line of the kit's standard-cell netlist."""
    path = kit_root() / KIT_CELLS
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    return f".include {path}"


def work_dir():
    """Return the run folder that signoff gives, or the current one."""
    path = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise SpiceError("SIGNOFF_VDD is not set")
    return float(value)


def ngspice_command(*arguments):
    """The ngspice command line, niced inside a run_all pool of more than one job.

    With SUKVANE_SLOTS set, ngspice starts only once it holds one of that many slots in
    SUKVANE_SLOT_DIR, which every bench of a sign-off run shares. More simulations than
    processors at once stretch each one's processor time, by 1.9 times at twice as many."""
    command = ["ngspice", *arguments]
    if os.environ.get("SUKVANE_SLOTS") is not None:
        try:
            slot.slot_count(os.environ["SUKVANE_SLOTS"])
        except slot.SlotError as error:
            raise SpiceError(str(error)) from error
        if not os.environ.get("SUKVANE_SLOT_DIR"):
            raise SpiceError("SUKVANE_SLOTS is set but SUKVANE_SLOT_DIR is not")
        command = [sys.executable, str(Path(slot.__file__).resolve()), *command]
    if getattr(_pool, "niced", False):
        command = ["nice", "-n", str(POOL_NICENESS), *command]
    return command


def run(deck, folder, name, cpu_seconds=None):
    """Write deck to folder/name.sp, run ngspice in batch and return its log text.

    With cpu_seconds, ngspice is stopped once it has used that much processor time, which a
    loaded machine does not stretch as it stretches wall time, and SpiceTimeout is raised.
    With SUKVANE_CACHE_DIR set, a run that reads exactly what an earlier run of any bench read
    gets that run's log and output files instead (sukvane/runcache.py)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Replace .spiceinit whole, because runs side by side in one folder would otherwise start
    # while another truncates it, and an ngspice without ngbehavior=hsa misreads the kit's models
    spiceinit = folder / f".spiceinit.{name}"
    spiceinit.write_text(SPICEINIT)
    os.replace(spiceinit, folder / ".spiceinit")
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    # Take an identical earlier run's result, or run and keep it
    shared = shared_entry(deck, folder, SPICEINIT)
    if shared is None:
        return _run_ngspice(deck_path, log_path, name, cpu_seconds)[0]
    entry, outputs = shared
    with entry:
        streams = entry.load([folder / output for output in outputs])
        if streams is not None:
            print(f"reused {deck_path.name} from an identical run", flush=True)
            count_reused()
            log = streams[0] + streams[1]
            log_path.write_text(log)
            return log
        log, stdout, stderr = _run_ngspice(deck_path, log_path, name, cpu_seconds)
        entry.store([folder / output for output in outputs], stdout, stderr)
        return log


def shared_entry(deck, folder, spiceinit, outputs=None):
    """The cache entry of a deck and the files it writes, or None where runs are not shared.

    outputs defaults to the files that the deck's wrdata and write lines name."""
    try:
        cache = runcache.cache_dir()
        if cache is None:
            return None
        if outputs is None:
            outputs = runcache.deck_outputs(deck)
            if outputs is None:
                return None
        key = runcache.deck_key(deck, folder, spiceinit, outputs)
    except runcache.CacheError as error:
        raise SpiceError(f"run cache: {error}") from error
    if key is None:
        return None
    return runcache.Entry(cache, key), outputs


def _run_ngspice(deck_path, log_path, name, cpu_seconds):
    """Run ngspice on deck_path in its folder; return the log, stdout and stderr."""
    print(f"running {deck_path.name}", flush=True)
    command = ngspice_command("-b", deck_path.name)
    if cpu_seconds is not None:
        command = ["prlimit", f"--cpu={int(cpu_seconds)}", *command]
    result = subprocess.run(command, cwd=deck_path.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if cpu_seconds is not None and result.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise SpiceTimeout(f"{name}: ngspice used its {int(cpu_seconds)} s of processor time")
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {result.returncode}, see {log_path}")
    match = FATAL.search(log)
    if match:
        raise SpiceError(f"{name}: ngspice reported '{match.group(0)}', see {log_path}")
    return log, result.stdout, result.stderr


def bench_jobs():
    """How many ngspice runs one bench may start at once, from SUKVANE_JOBS (default 3)."""
    text = os.environ.get("SUKVANE_JOBS", "3")
    if not text.isdigit() or int(text) < 1:
        raise SpiceError(f"SUKVANE_JOBS must be a whole number of at least 1, not '{text}'")
    return int(text)


def run_all(work, items, jobs, niced=True):
    """Results of work(item) for every item in order, with up to jobs items at once.

    With niced, the ngspice runs of a pool of more than one job start at POOL_NICENESS. Once
    every started item has ended, the error of the first failing item in order is raised."""
    items = list(items)
    if jobs <= 1 or len(items) <= 1:
        return [work(item) for item in items]

    def pooled(item):
        _pool.niced = niced
        return work(item)

    with ThreadPoolExecutor(max_workers=min(jobs, len(items))) as pool:
        futures = [pool.submit(pooled, item) for item in items]
    return [future.result() for future in futures]


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SpiceError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SpiceError(f"{path}: unreadable number") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SpiceError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def measured(log, name):
    """Return the value of a .meas or print line 'name = value' from a log."""
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not matches:
        raise SpiceError(f"measure {name} failed or is missing")
    return float(matches[-1])


def processor_minutes():
    """User and system time of every child process that has ended so far, in minutes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def count_reused():
    """Count one run taken from the run cache."""
    with _reused_lock:
        _reused[0] += 1


def print_processor_minutes():
    """Print cpu_min, the processor time of every child process that has ended."""
    if _reused[0]:
        print(f"{_reused[0]} ngspice runs were taken from identical earlier runs, which cpu_min does not count")
    print(f"cpu_min = {processor_minutes():.1f}", flush=True)
