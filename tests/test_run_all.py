"""Parallel runs of one bench"""

import threading
import time

import pytest

from sukvane import spice


def test_results_keep_item_order_when_later_items_end_first():
    def work(item):
        time.sleep(0.05 * (3 - item))
        return item * 10

    assert spice.run_all(work, [0, 1, 2], 3) == [0, 10, 20]


def test_runs_at_most_jobs_items_at_once():
    running, most = [0], [0]
    lock = threading.Lock()

    def work(item):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return item

    spice.run_all(work, range(6), 2)
    assert most[0] == 2


def test_error_of_a_later_item_is_raised_after_the_others_end():
    ended = []

    def work(item):
        if item == 2:
            raise spice.SpiceError("item 2 failed")
        time.sleep(0.05)
        ended.append(item)
        return item

    with pytest.raises(spice.SpiceError, match="item 2"):
        spice.run_all(work, [0, 1, 2, 3], 4)
    assert sorted(ended) == [0, 1, 3]


def test_one_job_runs_in_turn():
    order = []
    spice.run_all(order.append, [3, 1, 2], 1)
    assert order == [3, 1, 2]


@pytest.mark.parametrize("text", ["0", "-2", "two", ""])
def test_bad_job_count_fails(monkeypatch, text):
    monkeypatch.setenv("SUKVANE_JOBS", text)
    with pytest.raises(spice.SpiceError, match="SUKVANE_JOBS"):
        spice.bench_jobs()


def test_job_count_is_read(monkeypatch):
    monkeypatch.setenv("SUKVANE_JOBS", "5")
    assert spice.bench_jobs() == 5
    monkeypatch.delenv("SUKVANE_JOBS")
    assert spice.bench_jobs() == 3


def test_runs_inside_a_pool_are_niced_and_others_not():
    print("checking the ngspice command inside and outside a pool")
    assert spice.ngspice_command("-b", "run.sp") == ["ngspice", "-b", "run.sp"]
    inside = spice.run_all(lambda item: spice.ngspice_command("-b", item), ["a.sp", "b.sp"], 2)
    assert inside == [["nice", "-n", str(spice.POOL_NICENESS), "ngspice", "-b", name] for name in ("a.sp", "b.sp")]
    alone = spice.run_all(lambda item: spice.ngspice_command("-b", item), ["a.sp"], 1)
    assert alone == [["ngspice", "-b", "a.sp"]]


def test_a_pool_can_keep_the_normal_priority():
    inside = spice.run_all(lambda item: spice.ngspice_command("-b", item), ["a.sp", "b.sp"], 2, niced=False)
    assert inside == [["ngspice", "-b", "a.sp"], ["ngspice", "-b", "b.sp"]]


def test_a_run_past_its_processor_time_stops(monkeypatch, tmp_path):
    print("checking that a spinning run stops at its processor-time limit")
    monkeypatch.setattr(spice, "ngspice_command", lambda *arguments: ["python3", "-c", "while True: pass"])
    with pytest.raises(spice.SpiceTimeout, match="1 s of processor time"):
        spice.run("* deck\n.end\n", tmp_path, "spin", cpu_seconds=1)


def test_a_run_inside_its_processor_time_ends_normally(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "ngspice_command", lambda *arguments: ["python3", "-c", "print('done')"])
    assert "done" in spice.run("* deck\n.end\n", tmp_path, "quick", cpu_seconds=5)
