"""Tests of the result reading of the logic bench"""

import pytest

from sukvane.benches import logic

CASES = '''
@case
async def first(dut, checks):
    pass


async def helper(bench):
    pass


@other
async def second(dut):
    pass


@case
async def third(dut, checks):
    pass
'''

RESULTS = '''<testsuites><testsuite>
<testcase name="first" classname="cases"/>
<testcase name="third" classname="cases"><failure message="2 failed checks"/></testcase>
</testsuite></testsuites>
'''


def test_case_names(tmp_path):
    path = tmp_path / "cases.py"
    path.write_text(CASES)
    assert logic.case_names(path) == ["first", "third"]


def test_records(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text('{"case": "first", "passed": 4, "failed": 0, "messages": [], "crashed": null}\n'
                    '{"case": "third", "passed": 1, "failed": 2, "messages": ["a", "b"], "crashed": null}\n')
    records = logic.read_records(path)
    assert records["first"]["failed"] == 0
    assert records["third"]["failed"] == 2


def test_garbled_records_fail(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text('{"case": "first", "passed": 4, "failed": 0}\n{"case": "third", "pas')
    with pytest.raises(logic.BenchError):
        logic.read_records(path)
    path.write_text('{"case": "first", "passed": 4}\n')
    with pytest.raises(logic.BenchError):
        logic.read_records(path)


def test_missing_records_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_records(tmp_path / "none.jsonl")


def test_failed_tests(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    seen, failed = logic.failed_tests(path)
    assert seen == {"first", "third"}
    assert failed == {"third"}


def test_missing_results_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.failed_tests(tmp_path / "results.xml")


def test_liberty_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(logic.BenchError):
        logic.liberty()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(logic.BenchError):
        logic.liberty()
