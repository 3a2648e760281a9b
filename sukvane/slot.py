"""ngspice slot launcher"""

import fcntl
import os
import sys
import time
from pathlib import Path

POLL_SECONDS = 0.2

# A run on the sign-off's longest chain looks for a free slot ten times as often, so that it
# takes most of the slots that free up while the short sweeps of other benches wait
PRIORITY_POLL_SECONDS = 0.02


class SlotError(RuntimeError):
    pass


def slot_count(text):
    """Number of slots that SUKVANE_SLOTS gives, a whole number of at least 1."""
    if text is None or not text.strip().isdigit() or int(text) < 1:
        raise SlotError(f"SUKVANE_SLOTS must be a whole number of at least 1, not {text!r}")
    return int(text)


def try_slot(folder, count):
    """Lock a free slot of count in folder and return its open descriptor, or None if all are held."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(count):
        descriptor = os.open(folder / f"slot{index}", os.O_RDWR | os.O_CREAT, 0o644)
        try:
            fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            os.close(descriptor)
            continue
        return descriptor
    return None


def wait_slot(folder, count, poll=POLL_SECONDS):
    """Lock a slot, waiting until one is free."""
    while True:
        descriptor = try_slot(folder, count)
        if descriptor is not None:
            return descriptor
        time.sleep(poll)


def poll_seconds(text):
    """Poll interval for SUKVANE_SLOT_PRIORITY, which is unset, 0 or 1."""
    if text in (None, "", "0"):
        return POLL_SECONDS
    if text == "1":
        return PRIORITY_POLL_SECONDS
    raise SlotError(f"SUKVANE_SLOT_PRIORITY must be 0 or 1, not {text!r}")


def main(arguments):
    # Hold the slot's lock across exec, so that it is freed when the simulator ends
    if not arguments:
        raise SlotError("no command to run")
    folder = os.environ.get("SUKVANE_SLOT_DIR")
    if not folder:
        raise SlotError("SUKVANE_SLOT_DIR is not set")
    poll = poll_seconds(os.environ.get("SUKVANE_SLOT_PRIORITY"))
    descriptor = wait_slot(folder, slot_count(os.environ.get("SUKVANE_SLOTS")), poll)
    os.set_inheritable(descriptor, True)
    os.execvp(arguments[0], arguments)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SlotError, OSError) as error:
        print(f"slot: {error}", file=sys.stderr)
        sys.exit(2)
