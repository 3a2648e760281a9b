"""Shared ngspice runs"""

import threading
import time

import pytest

from sukvane import runcache

CELLS = """* cells
.subckt inner a b
r1 a b 1k
.ends
.subckt outer a b
xinner a b inner
.ends
.subckt other a b
r1 a b 2k
.ends
"""


def write_includes(folder, cells=CELLS, header="* tt\n.temp 27\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    return f"* bench\n.include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\nx1 in 0 outer\n.end\n"


class Counter:
    """A stand-in run that writes one file and counts its calls."""

    def __init__(self, folder, text="data"):
        self.folder, self.text, self.calls = folder, text, 0

    def __call__(self):
        self.calls += 1
        (self.folder / "wave.txt").write_text(self.text)
        return f"log {self.calls}"


def test_the_same_deck_runs_once_and_its_files_reach_the_second_folder(tmp_path):
    print("checking that a second bench gets the first bench's run")
    deck_a = write_includes(tmp_path / "a")
    deck_b = write_includes(tmp_path / "b")
    first, second = Counter(tmp_path / "a"), Counter(tmp_path / "b", "other")
    assert runcache.shared_run(deck_a, tmp_path / "a", set(), first) == "log 1"
    assert runcache.shared_run(deck_b, tmp_path / "b", set(), second) == "log 1"
    assert (first.calls, second.calls) == (1, 0)
    assert (tmp_path / "b" / "wave.txt").read_text() == "data"


def test_a_changed_cell_that_the_deck_reaches_runs_again(tmp_path):
    print("checking that a changed inner cell gives another key")
    deck_a = write_includes(tmp_path / "a")
    deck_b = write_includes(tmp_path / "b", CELLS.replace("r1 a b 1k", "r1 a b 3k"))
    assert runcache.key(deck_a, tmp_path / "a") != runcache.key(deck_b, tmp_path / "b")


def test_a_changed_cell_that_the_deck_does_not_reach_keeps_the_key(tmp_path):
    print("checking that an unused cell does not change the key")
    deck_a = write_includes(tmp_path / "a")
    deck_b = write_includes(tmp_path / "b", CELLS.replace("r1 a b 2k", "r1 a b 5k"))
    assert runcache.key(deck_a, tmp_path / "a") == runcache.key(deck_b, tmp_path / "b")


def test_another_corner_header_or_start_file_runs_again(tmp_path):
    print("checking that the header and the start-up text are in the key")
    deck_a = write_includes(tmp_path / "a")
    deck_b = write_includes(tmp_path / "b", header="* ss\n.temp 27\n")
    assert runcache.key(deck_a, tmp_path / "a") != runcache.key(deck_b, tmp_path / "b")
    assert runcache.key(deck_a, tmp_path / "a", "set a") != runcache.key(deck_a, tmp_path / "a", "set b")


def test_a_failed_run_is_not_kept(tmp_path):
    print("checking that a failing run leaves nothing for the next")
    deck = write_includes(tmp_path / "a")

    def failing():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        runcache.shared_run(deck, tmp_path / "a", set(), failing)
    again = Counter(tmp_path / "a")
    runcache.shared_run(deck, tmp_path / "a", set(), again)
    assert again.calls == 1


def test_a_missing_include_fails(tmp_path):
    print("checking that a deck with a missing include can't be keyed")
    with pytest.raises(OSError):
        runcache.key(f"* bench\n.include {tmp_path / 'gone.spice'}\n", tmp_path)


def test_a_cell_without_its_end_fails(tmp_path):
    print("checking that a cell without .ends fails")
    deck = write_includes(tmp_path / "a", ".subckt outer a b\nr1 a b 1k\n")
    with pytest.raises(ValueError, match="outer"):
        runcache.key(deck, tmp_path / "a")


def test_a_second_bench_waits_for_the_first(tmp_path):
    print("checking that two benches at once run the deck once")
    decks = [write_includes(tmp_path / name) for name in "ab"]
    calls = []

    def slow(folder):
        def run():
            calls.append(folder)
            time.sleep(0.3)
            (folder / "wave.txt").write_text("data")
            return "log"
        return run

    threads = [threading.Thread(target=runcache.shared_run, args=(deck, tmp_path / name, set(), slow(tmp_path / name)))
               for deck, name in zip(decks, "ab")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert all((tmp_path / name / "wave.txt").read_text() == "data" for name in "ab")


def test_decks_that_differ_only_in_the_run_name_share_and_rename_the_files(tmp_path):
    print("checking that a run name used only in file names is shared")
    base = write_includes(tmp_path / "a")
    deck_a = base.replace(".end", "wrdata vco_band3_point0.txt v(ph0)\n.end")
    deck_b = base.replace(".end", "wrdata model_vco_band3_point0.txt v(ph0)\n.end")

    def writer(folder, name):
        def run():
            (folder / f"{name}_point0.txt").write_text(name)
            return "log"
        return run

    runcache.shared_run(deck_a, tmp_path / "a", set(), writer(tmp_path / "a", "vco_band3"), alias="vco_band3")
    runcache.shared_run(deck_b, tmp_path / "a", set(), writer(tmp_path / "a", "unused"), alias="model_vco_band3")
    assert (tmp_path / "a" / "model_vco_band3_point0.txt").read_text() == "vco_band3"
    assert not (tmp_path / "a" / "unused_point0.txt").exists()


def test_without_an_alias_another_run_name_runs_again(tmp_path):
    print("checking that a name is part of the key when no alias is given")
    base = write_includes(tmp_path / "a")
    deck_a = base.replace(".end", "wrdata vco_band3_point0.txt v(ph0)\n.end")
    deck_b = base.replace(".end", "wrdata model_vco_band3_point0.txt v(ph0)\n.end")
    assert runcache.key(deck_a, tmp_path / "a") != runcache.key(deck_b, tmp_path / "a")
