"""Datasheet table generator tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402


def generate(tmp_path, run, *more):
    doc = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet_doc.md", doc)
    status = datasheet.main([
        "--commit", "0123abc", "--run", str(CASES / run), "--config", f"demo={CASES / 'datasheet_config.toml'}",
        "--pending", str(CASES / "datasheet_pending"), "--doc", str(doc), "--no-commit-check", *more])
    return status, doc.read_text()


def table_line(text, start):
    (line,) = [line for line in text.splitlines() if line.startswith(start)]
    return [cell.strip() for cell in line.strip("|").split(" | ")]


def test_met_and_pending_rows(tmp_path):
    print("checking a met row, a missed pending row and a stretch row")
    status, text = generate(tmp_path, "datasheet_run", "--view", "amp=schematic")
    assert status == 0
    assert "from the sign-off run of commit 0123abc" in text
    assert text.endswith("<!-- datasheet table: end -->\n\nText after the table.\n")

    gain = table_line(text, "| `gain`")
    assert gain[1:] == ["at least 50 dB", "53", "51.2", "55.4", "met", "amp bench, schematic"]
    noise = table_line(text, "| `noise`")
    assert noise[1:] == ["at most 10 uV", "9.5 to 12.5 over 2 samples", "", "", "missed, pending", "amp bench, schematic"]
    spur = table_line(text, "| `spur`")
    assert spur[5] == "met, stretch"

    assert table_line(text, "| demo:spec:noise") == ["demo:spec:noise", "missed", "12.5 uV", "the output stage is too noisy"]
    assert table_line(text, "| trim-bench")[1:3] == ["pending", "none"]


def test_second_run_replaces_the_table(tmp_path):
    print("checking that a second run leaves one table")
    generate(tmp_path, "datasheet_run", "--view", "amp=schematic")
    status = datasheet.main([
        "--commit", "4567def", "--run", str(CASES / "datasheet_run"), "--config", f"demo={CASES / 'datasheet_config.toml'}",
        "--pending", str(CASES / "datasheet_pending"), "--doc", str(tmp_path / "datasheet.md"), "--no-commit-check",
        "--view", "amp=schematic"])
    text = (tmp_path / "datasheet.md").read_text()
    assert status == 0
    assert text.count("| `gain`") == 1 and "4567def" in text and "0123abc" not in text


def test_missing_figure_fails(tmp_path, capsys):
    print("checking that a row with no figure and no pending item fails")
    status, text = generate(tmp_path, "datasheet_no_figure", "--view", "amp=schematic")
    assert status == 1
    assert "row noise has no figure and is not pending" in capsys.readouterr().err
    assert text == (CASES / "datasheet_doc.md").read_text()


def test_garbled_report_fails(tmp_path, capsys):
    print("checking that a report cut short fails")
    status, text = generate(tmp_path, "datasheet_garbled", "--view", "amp=schematic")
    assert status == 1
    assert "unreadable report" in capsys.readouterr().err
    assert text == (CASES / "datasheet_doc.md").read_text()


def test_missing_report_fails(tmp_path, capsys):
    print("checking that a run folder without a report fails")
    status, _ = generate(tmp_path, "datasheet_missing", "--view", "amp=schematic")
    assert status == 1
    assert "unreadable report" in capsys.readouterr().err


def test_bench_without_view_fails(tmp_path, capsys):
    print("checking that a row whose bench has no view can't be placed")
    status, _ = generate(tmp_path, "datasheet_run")
    assert status == 1
    assert "bench 'amp', which has no view" in capsys.readouterr().err


def test_values_by_corner_and_condition():
    print("checking samples, crossings and statistics by corner")
    row = datasheet.Row("demo", "amp", "ps", "demo", False, values=[
        (4.0, "tt sample 2"), (3.0, "tt sample 1"), (7.5, "ss temp=-40"), (6.0, "ff temp=125 vdd=1.71"),
        (1.25, "tt, sigma of 30 samples")])
    assert datasheet.corner_cell(row, "tt") == "3 to 4 over 2 samples; 1.25 (sigma of 30 samples)"
    assert datasheet.corner_cell(row, "ss") == "7.5 at temp=-40"
    assert datasheet.corner_cell(row, "ff") == "6 at temp=125, vdd=1.71"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.place("tt at a corner of its own")


def test_run_of_another_commit_fails(tmp_path, capsys):
    print("checking that a run whose inputs differ from the commit's files fails")
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    run = tmp_path / "run"
    shutil.copytree(CASES / "datasheet_run", run)
    report = (run / "report.json").read_text().replace('"inputs": {}', '"inputs": {"pytest.ini": "' + "0" * 64 + '"}')
    (run / "report.json").write_text(report)
    shutil.copy(CASES / "datasheet_doc.md", tmp_path / "datasheet.md")
    arguments = ["--commit", head[:12], "--run", str(run), "--config", f"demo={CASES / 'datasheet_config.toml'}",
                 "--pending", str(CASES / "datasheet_pending"), "--doc", str(tmp_path / "datasheet.md"), "--view", "amp=schematic"]
    assert datasheet.main(arguments) == 1
    assert "the run read another pytest.ini" in capsys.readouterr().err
    (run / "report.json").write_text(report.replace("0" * 64, "e" * 64).replace('"pytest.ini"', '"build/no_such_file"'))
    assert datasheet.main(arguments) == 0


def test_open_item_of_no_row_fails(tmp_path, capsys):
    print("checking that an open item naming no row can't be placed")
    pending = tmp_path / "pending"
    pending.write_text((CASES / "datasheet_pending").read_text() + "demo:spec:gian  a row name spelt wrong\n")
    status, _ = generate(tmp_path, "datasheet_run", "--view", "amp=schematic", "--pending", str(pending))
    assert status == 1
    assert "open item demo:spec:gian names no row of demo" in capsys.readouterr().err
