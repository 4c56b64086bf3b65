"""Oscillator bench CPU time tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import osc_cpu  # noqa: E402

# tail of an ngspice log, as rusage totalcputime ends it
LOG_TAIL = """meas_failures = 0
Total elapsed time (seconds) = 12.500 
Total CPU time (seconds) = 93.000 
osc bench: done
"""


def write(path, text):
    path.write_text(text)
    return path


def test_known_answer(tmp_path, capsys):
    log = write(tmp_path / "run.log", LOG_TAIL)
    assert osc_cpu.read_seconds(log) == ("CPU", 93.0)
    assert osc_cpu.main(["osc_cpu.py", str(log)]) == 0
    assert "cpu_minutes_bound = 1.550" in capsys.readouterr().out


def test_elapsed_time_stands_in(tmp_path, capsys):
    log = write(tmp_path / "run.log", "Total elapsed time (seconds) = 90.000 \nosc bench: done\n")
    assert osc_cpu.read_seconds(log) == ("elapsed", 90.0)
    assert osc_cpu.main(["osc_cpu.py", str(log)]) == 0
    out = capsys.readouterr().out
    assert "cpu_minutes_bound = 1.500" in out
    assert "upper bound" in out


def test_last_line_wins(tmp_path):
    log = write(tmp_path / "run.log", "Total CPU time (seconds) = 10.000 \nTotal CPU time (seconds) = 30.000 \n")
    assert osc_cpu.read_seconds(log) == ("CPU", 30.0)


def test_log_from_signoff_dir(tmp_path, monkeypatch, capsys):
    write(tmp_path / "run.log", LOG_TAIL)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert osc_cpu.main(["osc_cpu.py"]) == 0
    assert "cpu_minutes_bound = 1.550" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(osc_cpu.ReadError, match="no log"):
        osc_cpu.read_seconds(tmp_path / "run.log")
    assert osc_cpu.main(["osc_cpu.py", str(tmp_path / "run.log")]) == 1
    assert "no log" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("osc bench: done\n", "no 'Total CPU time' line"),
    ("Total CPU time (seconds) = 1.2.3 \n", "not a number"),
    ("Total CPU time (seconds) = nan \n", "not a positive time"),
    ("Total CPU time (seconds) = 0.000 \n", "not a positive time"),
    ("Total CPU time (seconds) = \n", "no 'Total CPU time' line"),
])
def test_garbled_log_fails(tmp_path, capsys, text, message):
    log = write(tmp_path / "run.log", text)
    with pytest.raises(osc_cpu.ReadError, match=message):
        osc_cpu.read_seconds(log)
    assert osc_cpu.main(["osc_cpu.py", str(log)]) == 1
    assert "osc cpu failed" in capsys.readouterr().err
