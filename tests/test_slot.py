"""ngspice slot launcher"""

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from sukvane import slot, spice

LAUNCHER = Path(slot.__file__).resolve()


def test_slot_count_reads_whole_numbers():
    assert slot.slot_count("8") == 8
    assert slot.slot_count(" 2 ") == 2
    for text in (None, "", "0", "-1", "two", "1.5"):
        with pytest.raises(slot.SlotError):
            slot.slot_count(text)


def test_each_slot_is_held_once(tmp_path):
    # Take both slots, then find none free until one is given back
    first = slot.try_slot(tmp_path, 2)
    second = slot.try_slot(tmp_path, 2)
    assert first is not None and second is not None
    assert slot.try_slot(tmp_path, 2) is None
    os.close(first)
    third = slot.try_slot(tmp_path, 2)
    assert third is not None
    assert slot.try_slot(tmp_path, 2) is None
    os.close(second)
    os.close(third)


def test_launcher_holds_its_slot_until_the_command_ends(tmp_path):
    # A command started through the only slot keeps it while it runs
    environment = dict(os.environ, SUKVANE_SLOTS="1", SUKVANE_SLOT_DIR=str(tmp_path / "slots"))
    held = subprocess.Popen([sys.executable, str(LAUNCHER), "sleep", "2"], env=environment)
    deadline = time.monotonic() + 10
    while not (tmp_path / "slots" / "slot0").exists() and time.monotonic() < deadline:
        time.sleep(0.05)
    time.sleep(0.3)
    assert slot.try_slot(tmp_path / "slots", 1) is None
    assert held.wait(timeout=20) == 0
    free = slot.try_slot(tmp_path / "slots", 1)
    assert free is not None
    os.close(free)


def test_launcher_fails_without_its_settings(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SUKVANE_SLOT")}
    result = subprocess.run([sys.executable, str(LAUNCHER), "true"], env=environment, capture_output=True, text=True)
    assert result.returncode == 2 and "SUKVANE_SLOT_DIR" in result.stderr
    environment["SUKVANE_SLOT_DIR"] = str(tmp_path)
    environment["SUKVANE_SLOTS"] = "none"
    result = subprocess.run([sys.executable, str(LAUNCHER), "true"], env=environment, capture_output=True, text=True)
    assert result.returncode == 2 and "SUKVANE_SLOTS" in result.stderr


def test_ngspice_command_goes_through_a_slot_only_when_asked(monkeypatch, tmp_path):
    monkeypatch.delenv("SUKVANE_SLOTS", raising=False)
    assert spice.ngspice_command("-b", "run.sp") == ["ngspice", "-b", "run.sp"]
    monkeypatch.setenv("SUKVANE_SLOTS", "4")
    monkeypatch.setenv("SUKVANE_SLOT_DIR", str(tmp_path))
    assert spice.ngspice_command("-b", "run.sp") == [sys.executable, str(LAUNCHER), "ngspice", "-b", "run.sp"]
    monkeypatch.setenv("SUKVANE_SLOTS", "0")
    with pytest.raises(spice.SpiceError):
        spice.ngspice_command("-b", "run.sp")
    monkeypatch.setenv("SUKVANE_SLOTS", "4")
    monkeypatch.delenv("SUKVANE_SLOT_DIR")
    with pytest.raises(spice.SpiceError):
        spice.ngspice_command("-b", "run.sp")


def test_priority_polls_ten_times_as_often():
    assert slot.poll_seconds(None) == slot.POLL_SECONDS
    assert slot.poll_seconds("0") == slot.POLL_SECONDS
    assert slot.poll_seconds("1") == pytest.approx(slot.POLL_SECONDS / 10)
    for text in ("2", "yes", "-1"):
        with pytest.raises(slot.SlotError):
            slot.poll_seconds(text)
