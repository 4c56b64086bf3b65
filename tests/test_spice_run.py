"""ngspice runner tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from pll_measure import MeasureError  # noqa: E402
from spice_run import cpu_minutes, run_deck, workers  # noqa: E402

DIVIDER = """divider
v1 a 0 1.8
r1 a b 1k
r2 b 0 2k
.control
op
print v(b)
quit
.endc
.end
"""


def test_a_good_deck_prints_its_figure(tmp_path):
    printed, seconds = run_deck(tmp_path, "divider", DIVIDER)
    assert "v(b) = 1.200000e+00" in printed
    assert seconds >= 0


def test_an_unknown_device_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_deck(tmp_path, "broken", DIVIDER.replace("r2 b 0 2k", "q9 b 0 nomodel"))


def test_a_missing_vector_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_deck(tmp_path, "missing", DIVIDER.replace("print v(b)", "print v(nowhere)"))


def test_a_stalled_run_fails_after_its_attempts(tmp_path):
    slow = DIVIDER.replace("op\n", "tran 1p 1m\n")
    with pytest.raises(MeasureError, match="2 attempts"):
        run_deck(tmp_path, "slow", slow, minutes=0.01, attempts=2)


def test_cpu_minutes_count_a_waited_child():
    before = cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(range(20_000_000))"], check=True)
    spent = cpu_minutes() - before
    assert 0.1 / 60 < spent < 60 / 60


def test_workers_take_a_quarter_of_the_cores(monkeypatch):
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    assert workers(3) == 2
    assert workers(1) == 1
    monkeypatch.setattr(os, "cpu_count", lambda: 2)
    assert workers(3) == 1
