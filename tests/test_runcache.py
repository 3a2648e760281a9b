"""Run cache tests"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from sukvane import decks, runcache, spice

CELLS = """* cells
.subckt divider top out bottom
r1 top out {value}
xlower out bottom lower
.ends divider

.subckt lower out bottom
r2 out bottom 1k
.ends lower

.subckt unused a b
r3 a b 5k
.ends unused
"""


def write_cells(folder, text=CELLS):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def divider_deck(cells, output, value="1k"):
    return f"""* Divider
.include {cells}
.param value={value}
vsupply top 0 pwl(0 0 1n 1.8)
xdut top out 0 divider
.control
tran 0.1n 5n
wrdata {output} v(out)
quit
.endc
.end
"""


@pytest.fixture
def counted(monkeypatch, tmp_path):
    """Shared cache in tmp_path and a count of the ngspice processes started."""
    monkeypatch.setenv("SUKVANE_CACHE_DIR", str(tmp_path / "cache"))
    monkeypatch.delenv("SUKVANE_SLOTS", raising=False)
    calls = []
    real = subprocess.run

    def run(command, *arguments, **options):
        calls.append(command)
        return real(command, *arguments, **options)

    monkeypatch.setattr(spice.subprocess, "run", run)
    return calls


def last_value(path):
    return float(np.loadtxt(path, skiprows=1)[-1, 1])


def test_identical_run_under_another_name_is_reused(counted, tmp_path):
    first = tmp_path / "model"
    second = tmp_path / "loop"
    spice.run(divider_deck(write_cells(first), "search_a.txt"), first, "search_a")
    log = spice.run(divider_deck(write_cells(second), "search_b.txt"), second, "search_b")
    assert len(counted) == 1
    assert last_value(second / "search_b.txt") == pytest.approx(0.9, abs=1e-6)
    assert (second / "search_b.txt").read_text() == (first / "search_a.txt").read_text()
    assert (second / "search_b.log").read_text() == log


def test_changed_parameter_or_reachable_cell_runs_again(counted, tmp_path):
    spice.run(divider_deck(write_cells(tmp_path / "a"), "out.txt"), tmp_path / "a", "out")
    spice.run(divider_deck(write_cells(tmp_path / "b"), "out.txt", value="2k"), tmp_path / "b", "out")
    assert len(counted) == 2
    assert last_value(tmp_path / "b" / "out.txt") == pytest.approx(0.6, abs=1e-6)

    changed = CELLS.replace("r2 out bottom 1k", "r2 out bottom 3k")
    spice.run(divider_deck(write_cells(tmp_path / "c", changed), "out.txt"), tmp_path / "c", "out")
    assert len(counted) == 3
    assert last_value(tmp_path / "c" / "out.txt") == pytest.approx(1.35, abs=1e-6)


def test_unreached_cell_does_not_part_runs(counted, tmp_path):
    spice.run(divider_deck(write_cells(tmp_path / "a"), "out.txt"), tmp_path / "a", "out")
    other = CELLS.replace("r3 a b 5k", "r3 a b 7k")
    spice.run(divider_deck(write_cells(tmp_path / "b", other), "out.txt"), tmp_path / "b", "out")
    assert len(counted) == 1


def test_without_cache_folder_every_run_runs(counted, monkeypatch, tmp_path):
    monkeypatch.delenv("SUKVANE_CACHE_DIR")
    for name in ("a", "b"):
        spice.run(divider_deck(write_cells(tmp_path / name), "out.txt"), tmp_path / name, "out")
    assert len(counted) == 2


def test_incomplete_entry_runs_again(counted, tmp_path):
    spice.run(divider_deck(write_cells(tmp_path / "a"), "out.txt"), tmp_path / "a", "out")
    (entry,) = [path for path in (tmp_path / "cache").iterdir() if path.is_dir()]
    (entry / "output0").unlink()
    spice.run(divider_deck(write_cells(tmp_path / "b"), "out.txt"), tmp_path / "b", "out")
    assert len(counted) == 2
    assert last_value(tmp_path / "b" / "out.txt") == pytest.approx(0.9, abs=1e-6)


def test_failed_run_is_not_kept(counted, tmp_path):
    deck = divider_deck(write_cells(tmp_path / "a"), "out.txt").replace("xdut top out 0 divider",
                                                                          "xdut top out 0 nosuchcell")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "a", "out")
    assert not [path for path in (tmp_path / "cache").iterdir() if path.is_dir()]


def test_key_follows_inputs_not_names(tmp_path):
    cells = write_cells(tmp_path)
    same = [runcache.deck_key(divider_deck(cells, name), tmp_path, "init", [name]) for name in ("a.txt", "b.txt")]
    assert same[0] == same[1]
    assert runcache.deck_key(divider_deck(cells, "a.txt", "2k"), tmp_path, "init", ["a.txt"]) != same[0]
    assert runcache.deck_key(divider_deck(cells, "a.txt"), tmp_path, "other init", ["a.txt"]) != same[0]


def test_deck_reading_other_files_is_not_shared(tmp_path):
    cells = write_cells(tmp_path)
    deck = divider_deck(cells, "a.txt").replace("pwl(0 0 1n 1.8)", "pwl file=source.txt")
    assert runcache.deck_key(deck, tmp_path, "init", ["a.txt"]) is None
    redirected = divider_deck(cells, "a.txt").replace("quit", "print v(out) > values.txt\nquit")
    assert runcache.deck_key(redirected, tmp_path, "init", ["a.txt"]) is None
    assert runcache.deck_outputs(divider_deck(cells, "$name.txt")) is None
    named = divider_deck(cells, "a.txt").replace("tran 0.1n 5n", "set file = out_{$index}.txt\ntran 0.1n 5n")
    assert runcache.deck_key(named, tmp_path, "init", ["a.txt"]) is not None


def test_broken_netlists_fail(tmp_path):
    for text in (CELLS.replace(".ends lower\n", ""), CELLS.replace(".ends divider", ".subckt inner x\n.ends divider")):
        cells = write_cells(tmp_path, text)
        with pytest.raises(runcache.CacheError):
            runcache.deck_key(divider_deck(cells, "a.txt"), tmp_path, "init", ["a.txt"])
    with pytest.raises(runcache.CacheError):
        runcache.deck_key(divider_deck(tmp_path / "missing.spice", "a.txt"), tmp_path, "init", ["a.txt"])


def test_instance_target_skips_parameters():
    assert runcache.instance_target("xbuf a b c phase_buf") == "phase_buf"
    assert runcache.instance_target("Xr1 a b sky130_fd_pr__res_high_po_0p35 l = 120 mult=1") == \
        "sky130_fd_pr__res_high_po_0p35"
    with pytest.raises(runcache.CacheError):
        runcache.instance_target("xlonely")


def test_block_deck_folder_files_are_reused(counted, monkeypatch, tmp_path):
    monkeypatch.setattr(decks.subprocess, "run", spice.subprocess.run)
    cells = write_cells(tmp_path / "cells")
    text = divider_deck(cells, "curve.txt")
    results = []
    for name in ("first", "second"):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "run.sp").write_text(text)
        results.append(decks._shared_run("divider", folder, text, decks.SPICEINIT))
    assert len(counted) == 1
    assert results[0] == results[1]
    assert last_value(tmp_path / "second" / "curve.txt") == pytest.approx(0.9, abs=1e-6)
    assert (tmp_path / "second" / "run.log").read_text() == results[0][0]
