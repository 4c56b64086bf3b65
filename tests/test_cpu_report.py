"""CPU report tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import cpu_report  # noqa: E402


def write_log(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def command_run(spec, bench, label, *lines):
    write_log(spec / bench / label, "command.log", "".join(f"{line}\n" for line in lines))


def deck_run(spec, bench, label, *minutes):
    text = "".join(f"No. of Data Rows : 1\n\ncpu_minutes = {value}\n" for value in minutes)
    write_log(spec / bench / label, "run.log", text)


def table_of(spec):
    return {(row[0], row[1]): row for row in cpu_report.report(spec)}


def test_known_answer(tmp_path):
    print("two corners of blocks, a loop run and a deck bench with two run lines")
    spec = tmp_path / "spec"
    command_run(spec, "blocks", "tt", "cpu_minutes = 3.0", "tuning_cpu_minutes = 12.4", "cpu_minutes = 18.8")
    command_run(spec, "blocks", "ss_hot", "tuning_cpu_minutes = 14.1", "cpu_minutes = 16.2")
    command_run(spec, "loop", "tt", "bench_minutes = 7.0", "cpu_minutes = 12.7")
    deck_run(spec, "ampdet", "tt", 0.6, 0.5)
    (spec / "values.csv").write_text("row,value\n")

    table = table_of(spec)
    assert table[("blocks", "tt")][2:] == ("18.80", "last in command.log", "17 a corner", "over")
    assert table[("blocks", "ss_hot")][2:] == ("16.20", "last in command.log", "17 a corner", "")
    assert table[("blocks tuning", "tt")][2:] == ("12.40", "last in command.log", "13 a corner", "")
    assert table[("blocks tuning", "ss_hot")][2:] == ("14.10", "last in command.log", "13 a corner", "over")
    assert table[("loop", "tt")][2:] == ("12.70", "last in command.log", "18 a corner", "")
    assert table[("ampdet", "tt")][2:] == ("1.10", "sum of 2 lines in run.log", "in other block decks", "")
    assert table[("other block decks", "all runs")][2:] == ("1.10", "sum of 1 run", "8 in all", "")
    assert len(table) == 7


def test_rows_follow_the_plan_order(tmp_path):
    spec = tmp_path / "spec"
    command_run(spec, "pump", "tt_sample_10", "cpu_minutes = 0.5")
    command_run(spec, "pump", "tt_sample_2", "cpu_minutes = 1.3")
    command_run(spec, "pump", "tt", "cpu_minutes = 2.6")
    command_run(spec, "blocks", "ff_cold", "cpu_minutes = 1")
    command_run(spec, "blocks", "tt", "cpu_minutes = 1")
    rows = cpu_report.report(spec)
    assert [row[:2] for row in rows] == [
        ("blocks", "tt"), ("blocks tuning", "tt"), ("blocks", "ff_cold"), ("blocks tuning", "ff_cold"),
        ("pump", "tt"), ("pump", "tt_sample_2"), ("pump", "tt_sample_10")]
    assert rows[5][4:] == ("1.2 a sample", "over")
    assert rows[6][4:] == ("1.2 a sample", "")
    assert rows[4][4:] == ("3 a corner", "")


@pytest.mark.parametrize("tt, ss_hot", [(18.5, 16.0), (16.0, 18.5)])
def test_over_line_in_either_order(tmp_path, tt, ss_hot):
    spec = tmp_path / "spec"
    command_run(spec, "loop", "tt", f"cpu_minutes = {tt}")
    command_run(spec, "loop", "ss_hot", f"cpu_minutes = {ss_hot}")
    table = table_of(spec)
    assert table[("loop", "tt")][5] == ("over" if tt > 18 else "")
    assert table[("loop", "ss_hot")][5] == ("over" if ss_hot > 18 else "")


def test_summed_line_over_and_not_printed(tmp_path):
    spec = tmp_path / "spec"
    deck_run(spec, "buffer", "tt_sample_1", 4.5)
    deck_run(spec, "cp", "tt", 4.0)
    deck_run(spec, "div16", "tt")
    command_run(spec, "logic", "tt", "cpu_minutes = 2.0")
    command_run(spec, "flow", "tt", "cpu_minutes = 7.6")
    table = table_of(spec)
    assert table[("other block decks", "all runs")][2:] == (
        "8.50", "sum of 2 runs, 1 not printed", "8 in all", "over")
    assert table[("logic and flow", "all runs")][2:] == ("9.60", "sum of 2 runs", "8 in all", "over")
    assert table[("div16", "tt")][2] == "not printed"


def test_a_log_without_a_figure_is_not_printed(tmp_path, capsys):
    spec = tmp_path / "spec"
    command_run(spec, "osc", "tt", "stress_max_v = 1.80", "margin_codes = 22")
    command_run(spec, "blocks", "tt", "cpu_minutes = 16.0")
    table = table_of(spec)
    assert table[("osc", "tt")][2] == "not printed"
    assert table[("osc", "tt")][5] == ""
    assert table[("blocks tuning", "tt")][2] == "not printed"
    assert "| not printed" in capsys.readouterr().out


def test_the_script_exits_zero_on_an_over_line(tmp_path, capsys):
    spec = tmp_path / "spec"
    command_run(spec, "blocks", "tt", "cpu_minutes = 23.2")
    assert cpu_report.main(["cpu_report.py", str(spec)]) == 0
    assert "| over" in capsys.readouterr().out


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(cpu_report.ReportError):
        cpu_report.report(tmp_path / "absent")
    assert cpu_report.main(["cpu_report.py", str(tmp_path / "absent")]) != 0


def test_a_folder_without_runs_fails(tmp_path):
    spec = tmp_path / "spec"
    (spec / "blocks" / "tt").mkdir(parents=True)
    (spec / "blocks" / "tt" / "tuning.txt").write_text("cpu_minutes = 3\n")
    (spec / "values.csv").write_text("row,value\n")
    with pytest.raises(cpu_report.ReportError):
        cpu_report.report(spec)
    assert cpu_report.main(["cpu_report.py", str(spec)]) != 0


def test_a_run_without_its_log_fails(tmp_path):
    spec = tmp_path / "spec"
    command_run(spec, "loop", "tt", "cpu_minutes = 12.7")
    write_log(spec / "loop" / "ss_hot", "command.log.cmd", "python3 bench/blocks.py loop\n")
    with pytest.raises(cpu_report.ReportError):
        cpu_report.report(spec)


def test_an_empty_folder_fails(tmp_path):
    assert cpu_report.main(["cpu_report.py", str(tmp_path)]) != 0


@pytest.mark.parametrize("line", ["cpu_minutes = abc", "cpu_minutes = nan", "cpu_minutes = inf",
                                  "cpu_minutes = 1.2.3", "cpu_minutes =", "cpu_minutes = -0.5",
                                  "tuning_cpu_minutes = 12 min"])
def test_a_garbled_figure_fails(tmp_path, line):
    print(f"garbled line: {line}")
    spec = tmp_path / "spec"
    command_run(spec, "blocks", "tt", "cpu_minutes = 18.8", line)
    command_run(spec, "loop", "tt", "cpu_minutes = 12.7")
    with pytest.raises(cpu_report.ReportError):
        cpu_report.report(spec)
    assert cpu_report.main(["cpu_report.py", str(spec)]) != 0


def test_a_garbled_deck_figure_fails(tmp_path):
    spec = tmp_path / "spec"
    deck_run(spec, "cp", "tt", 0.4, "0.4x")
    assert cpu_report.main(["cpu_report.py", str(spec)]) != 0
