"""Shared ngspice runs"""

import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

INCLUDE = re.compile(r"""^\s*\.(inc\w*|lib)\s+['"]?([^'"\s]+)['"]?(.*)$""", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)

# Stand-in for a run's name in kept file names
ALIAS = "@run@"


def cache_dir():
    """Folder of kept runs: $SUKVANE_RUN_CACHE, or build/run-cache in the project."""
    return Path(os.environ.get("SUKVANE_RUN_CACHE") or ROOT / "build" / "run-cache")


def joined_lines(text):
    """Lines of a netlist with '+' continuations joined to their line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance_models(line):
    """Subcircuit name of an X line, or nothing for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return []
    names = [word for word in words[1:] if "=" not in word]
    return [names[-1].lower()] if names else []


def kit_file(path):
    """True for a file of the kit, which stays the same for every run."""
    kit = os.environ.get("PDK_ROOT")
    return bool(kit) and Path(path).resolve().is_relative_to(Path(kit).resolve())


def expand(text, base, top, subcircuits, seen):
    """Sort the lines of text and of the project files it includes into top-level lines and
    subcircuits. A kit include stays as its line, since the kit does not change."""
    body = None
    for line in joined_lines(text):
        if body is not None:
            body.append(line)
            if ENDS.match(line):
                subcircuits.setdefault(name, "\n".join(body))
                body = None
            continue
        opening = SUBCKT.match(line)
        if opening:
            name, body = opening[1].lower(), [line]
            continue
        include = INCLUDE.match(line)
        if include:
            path = (base / os.path.expandvars(include[2])).resolve()
            if kit_file(path):
                top.append(f".{include[1].lower()} {path}{include[3]}")
            elif path not in seen:
                seen.add(path)
                top.append(f"* contents of an include{include[3]}")
                expand(path.read_text(), path.parent, top, subcircuits, seen)
            continue
        top.append(line)
    if body is not None:
        raise ValueError(f"subcircuit {name} has no .ends")


def key(deck, folder, extra=""):
    """Hash of what decides a run: the deck with its project includes read in, of their
    subcircuits only those the deck reaches, and any extra text such as a start-up file."""
    top, subcircuits = [], {}
    expand(deck, Path(folder), top, subcircuits, set())

    # Keep the subcircuits that the top-level lines reach
    wanted = [model for line in top for model in instance_models(line)]
    reached = set()
    while wanted:
        name = wanted.pop()
        if name in reached or name not in subcircuits:
            continue
        reached.add(name)
        wanted += [model for line in subcircuits[name].splitlines() for model in instance_models(line)]

    digest = hashlib.sha256()
    for part in ["\n".join(top), *(subcircuits[name] for name in sorted(reached)), extra]:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def snapshot(folder):
    """{name: (size, modification time)} of the files in folder."""
    return {path.name: (path.stat().st_size, path.stat().st_mtime_ns)
            for path in Path(folder).iterdir() if path.is_file()}


def shared_run(deck, folder, skip, run, extra="", alias=None):
    """Return the log of run(), or of an earlier run of the same deck in this build.

    run() runs the deck in folder and returns its log text, raising on any failure. A passing
    run's log and the files it wrote into folder (except the names in skip) are kept. The same
    deck later, or in another bench that waits while this one runs, gets that log and those files
    in its own folder. ngspice runs on one thread, so the same deck gives the same result.

    alias is a run name that the deck uses only in the names of the files it writes. Decks that
    differ only in it share a run, and the kept files take the later run's name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    named = (lambda text: text.replace(alias, ALIAS)) if alias else (lambda text: text)
    digest = key(named(deck), folder, extra)
    store = cache_dir()
    store.mkdir(parents=True, exist_ok=True)
    kept = store / digest

    # Take the run's lock, so a second bench waits for the first
    with open(store / f"{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (kept / "done").is_file():
            for path in (kept / "files").iterdir():
                shutil.copy2(path, folder / (path.name.replace(ALIAS, alias) if alias else path.name))
            log = (kept / "log").read_text()
            print(f"reusing the run in {kept.name[:12]}, the same deck with the same cells at the same "
                  f"corner as an earlier run of this build", flush=True)
            return log

        # Run and keep what it wrote
        before = snapshot(folder)
        log = run()
        written = [name for name, stamp in snapshot(folder).items()
                   if before.get(name) != stamp and name not in skip]
        shutil.rmtree(kept, ignore_errors=True)
        (kept / "files").mkdir(parents=True)
        for name in written:
            shutil.copy2(folder / name, kept / "files" / named(name))
        (kept / "log").write_text(log)
        (kept / "done").write_text("")
        return log
