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


BUSY = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end: pass"


def busy_run(record, seconds):
    code = ci_budget.main(["run", str(record), "--", sys.executable, "-c", BUSY.format(seconds=seconds)])
    assert code == 0
    return float(record.read_text())


def test_run_records_its_processor_time(tmp_path):
    print("checking a measured run of a busy loop")
    # The interpreter's own start adds a little, never a second run's worth
    minutes = busy_run(tmp_path / "cpu", 3.0)
    assert 0.05 <= minutes < 0.09


def test_run_leaves_out_earlier_children(tmp_path):
    print("checking a short run after a long one")
    busy_run(tmp_path / "long", 3.0)
    assert busy_run(tmp_path / "short", 0.3) < 0.025


def test_run_passes_the_exit_code(tmp_path):
    assert ci_budget.main(["run", str(tmp_path / "cpu"), "--", sys.executable, "-c", "raise SystemExit(3)"]) == 3
