"""CI processor table tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ci_budget  # noqa: E402


def write_log(folder, run, text):
    path = folder / run / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_table_reads_every_bench_and_sums(tmp_path, capsys):
    print("checking a table of two benches")
    write_log(tmp_path, "spec/vco/tt", "f_low_mhz = 388.1\ncpu_min = 4.5\n")
    write_log(tmp_path, "spec/loop/ss", "locked = 1\ncpu_min = 21.25\n")
    assert ci_budget.bench_table(tmp_path) == [("spec/loop/ss", 21.25), ("spec/vco/tt", 4.5)]
    assert ci_budget.main(["table", str(tmp_path)]) == 0
    assert "25.8" in capsys.readouterr().out.splitlines()[-1]


@pytest.mark.parametrize("text", ["locked = 1\n", "cpu_min = many\n", "cpu_min = 2\ncpu_min = 3\n",
                                  "cpu_min = -1\n", "cpu_min = nan\n"])
def test_table_fails_on_a_missing_or_garbled_figure(tmp_path, text):
    print(f"checking a log of {text!r}")
    write_log(tmp_path, "spec/vco/tt", text)
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.bench_table(tmp_path)
    assert ci_budget.main(["table", str(tmp_path)]) == 1


def test_table_fails_without_logs(tmp_path):
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.bench_table(tmp_path)


def test_run_records_its_processor_time(tmp_path):
    print("checking a measured run of a busy loop")
    record = tmp_path / "cpu"
    code = ci_budget.main(["run", str(record), "--", sys.executable, "-c",
                           "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass"])
    assert code == 0
    assert float(record.read_text()) == pytest.approx(0.6 / 60, abs=0.003)


def test_run_passes_the_exit_code(tmp_path):
    assert ci_budget.main(["run", str(tmp_path / "cpu"), "--", sys.executable, "-c", "raise SystemExit(3)"]) == 3
