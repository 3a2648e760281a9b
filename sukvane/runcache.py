"""Shared results of identical ngspice runs"""

import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

# Key format, raised whenever what goes into a key changes
FORMAT = "sukvane-runcache-1"

INCLUDE = re.compile(r"""^\.(include|inc|lib)\s+['"]?([^'"\s]+)['"]?\s*(\S*)""", re.IGNORECASE)
OUTPUT = re.compile(r"^(wrdata|write)\s+(\S+)", re.IGNORECASE)

# Decks that read or write files other than their includes and wrdata lines are never shared,
# because their result would rest on files that the key does not hold
UNSAFE = re.compile(r"^(?!(set|let)\s).*\bfile\s*=|osdi|cosim|^(source|load|shell|wrs2p|snsave|hardcopy|cd)\b|"
                    r"^(echo|print|listing|show\w*|display|status|rusage)\b.*>", re.IGNORECASE)


class CacheError(RuntimeError):
    pass


def cache_dir():
    """The shared folder that SUKVANE_CACHE_DIR names, or None when runs are not shared."""
    text = os.environ.get("SUKVANE_CACHE_DIR")
    if text is None:
        return None
    if not text:
        raise CacheError("SUKVANE_CACHE_DIR is set but empty")
    folder = Path(text)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def joined_lines(text):
    """Lines of a netlist with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise CacheError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
            continue
        if not line or line.startswith("*"):
            continue
        lines.append(line)
    return lines


def instance_target(line):
    """Subcircuit name of an X line: its last token that is not a parameter."""
    tokens = [token for token in re.sub(r"\s*=\s*", "=", line).split() if "=" not in token]
    if len(tokens) < 3:
        raise CacheError(f"instance line without a subcircuit: {line}")
    return tokens[-1].lower()


def _kit_root():
    root = os.environ.get("PDK_ROOT")
    return Path(root).resolve() if root else None


class Netlist:
    """Top-level lines, subcircuits and kit files of a deck and every file it includes.

    Files under $PDK_ROOT are taken by path, size and time, since the kit is read-only. Every
    other file is read, so that a key holds what the run reads rather than where it lies."""

    def __init__(self):
        self.top = []
        self.subckts = {}
        self.kit = _kit_root()

    def read(self, text, base, depth=0):
        if depth > 8:
            raise CacheError("includes nest deeper than 8")
        inside = None
        for line in joined_lines(text):
            lower = line.lower()
            include = INCLUDE.match(line)
            if include:
                if inside is not None:
                    raise CacheError(f"include inside subcircuit {inside}")
                self.include(include, Path(base), depth)
                continue
            if lower.startswith(".subckt"):
                if inside is not None:
                    raise CacheError(f"subcircuit nested in {inside}")
                words = line.split()
                if len(words) < 2:
                    raise CacheError("a .subckt line without a name")
                inside = words[1].lower()
                self.subckts.setdefault(inside, []).append([line])
                continue
            if lower.startswith(".ends"):
                if inside is None:
                    raise CacheError(".ends outside a subcircuit")
                self.subckts[inside][-1].append(line)
                inside = None
                continue
            if inside is not None:
                self.subckts[inside][-1].append(line)
            else:
                self.top.append(line)
        if inside is not None:
            raise CacheError(f"subcircuit {inside} has no .ends")

    def include(self, match, base, depth):
        path = Path(os.path.expandvars(match[2]))
        if not path.is_absolute():
            path = base / path
        if not path.is_file():
            raise CacheError(f"included file {path} is missing")
        resolved = path.resolve()
        if self.kit is not None and self.kit in resolved.parents:
            status = resolved.stat()
            self.top.append(f"KIT {match[1].lower()} {resolved} {match[3]} {status.st_size} {status.st_mtime_ns}")
            return
        if match[3]:
            self.top.append(f"LIB {match[3]} {hashlib.sha256(resolved.read_bytes()).hexdigest()}")
            return
        self.read(resolved.read_text(), resolved.parent, depth + 1)

    def reachable(self):
        """Texts of every subcircuit that the top level instantiates, directly or not."""
        pending = [instance_target(line) for line in self.top if line[0] in "xX"]
        seen = set()
        while pending:
            name = pending.pop()
            if name in seen or name not in self.subckts:
                continue
            seen.add(name)
            for body in self.subckts[name]:
                pending += [instance_target(line) for line in body[1:-1] if line[0] in "xX"]
        return {name: self.subckts[name] for name in sorted(seen)}


def deck_key(deck, folder, spiceinit, outputs=()):
    """Hash of all that an ngspice run of deck in folder reads, with its output files named by place.

    Returns None for a deck that must not be shared."""
    for line in joined_lines(deck):
        if UNSAFE.search(line):
            return None
    text = deck
    for index, output in enumerate(outputs):
        text = re.sub(rf"(?im)^(\s*(?:wrdata|write)\s+){re.escape(output)}(?=\s|$)", rf"\g<1>@OUTPUT{index}@", text)
    netlist = Netlist()
    netlist.read(text, Path(folder))
    digest = hashlib.sha256()
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CacheError("ngspice is not on PATH")
    status = Path(ngspice).resolve().stat()
    for part in [FORMAT, f"{ngspice} {status.st_size} {status.st_mtime_ns}", spiceinit, *netlist.top]:
        digest.update(part.encode() + b"\n")
    for name, bodies in netlist.reachable().items():
        for body in bodies:
            digest.update(("\n".join(body) + "\n").encode())
    return digest.hexdigest()


def deck_outputs(deck):
    """Files that the deck's wrdata and write lines name, or None where a name is not plain."""
    names = []
    for line in joined_lines(deck):
        match = OUTPUT.match(line)
        if match:
            if not re.fullmatch(r"[\w.+-]+", match[2]):
                return None
            names.append(match[2])
    return names


class Entry:
    """One key's stored run, locked while it is read or written.

    Holding the lock across the run makes a second bench that asks for the same run wait for
    the first one's result instead of running it too."""

    def __init__(self, folder, key):
        self.path = Path(folder) / key
        self.lock_path = Path(folder) / f"{key}.lock"
        self.handle = None

    def __enter__(self):
        self.handle = open(self.lock_path, "a")
        fcntl.flock(self.handle, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exc):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()
        return False

    def load(self, targets=None, folder=None):
        """(stdout, stderr), or None where nothing is stored.

        The stored files are copied to targets (paths, in the order they were stored), or into
        folder under the names they were stored with."""
        if not self.path.is_dir():
            return None
        listing = self.path / "names"
        streams = [self.path / "stdout", self.path / "stderr"]
        if not all(path.is_file() for path in streams + [listing]):
            shutil.rmtree(self.path)
            return None
        names = listing.read_text().splitlines()
        stored = [self.path / f"output{index}" for index in range(len(names))]
        if not all(path.is_file() for path in stored):
            shutil.rmtree(self.path)
            return None
        if targets is None:
            if folder is None:
                raise CacheError("load needs targets or a folder")
            targets = [Path(folder) / name for name in names]
        if len(targets) != len(names):
            raise CacheError(f"{self.path.name} holds {len(names)} files, not {len(targets)}")
        for path, target in zip(stored, targets):
            shutil.copyfile(path, target)
        return streams[0].read_text(), streams[1].read_text()

    def store(self, files, stdout, stderr):
        """Keep stdout, stderr and files (paths) for later runs of the same key."""
        for path in files:
            if not Path(path).is_file():
                raise CacheError(f"{path} was not written")
        temporary = self.path.with_name(f"{self.path.name}.{os.getpid()}.partial")
        if temporary.exists():
            shutil.rmtree(temporary)
        temporary.mkdir()
        for index, path in enumerate(files):
            shutil.copyfile(path, temporary / f"output{index}")
        (temporary / "names").write_text("".join(f"{Path(path).name}\n" for path in files))
        (temporary / "stdout").write_text(stdout)
        (temporary / "stderr").write_text(stderr)
        if self.path.exists():
            shutil.rmtree(self.path)
        os.replace(temporary, self.path)
