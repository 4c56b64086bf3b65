"""ngspice CPU time tests"""

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import ngspice_cpu  # noqa: E402


def test_own_cpu_time_matches_the_interpreter():
    started = time.process_time()
    while time.process_time() - started < 0.5:
        pass
    measured = ngspice_cpu.cpu_seconds(os.getpid())
    assert measured == pytest.approx(time.process_time(), abs=0.05)


def test_a_child_names_its_parent():
    child = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(2)"])
    try:
        assert ngspice_cpu.parent_of(child.pid) == os.getpid()
    finally:
        child.kill()
        child.wait()


def test_the_script_reports_its_grandparent():
    print("sh runs the script, as ngspice's shell command does, and this test is the grandparent")
    started = time.process_time()
    while time.process_time() - started < 0.6:
        pass
    printed = subprocess.run(["sh", "-c", f"{sys.executable} {ROOT / 'bench' / 'ngspice_cpu.py'}"],
                             capture_output=True, text=True, check=True).stdout
    minutes = float(printed.split("cpu_minutes = ")[1])
    assert minutes * 60 == pytest.approx(time.process_time(), abs=0.1)


def test_a_name_with_brackets_is_read_past():
    fields = ngspice_cpu.stat_fields("42 (ng (spice) x) R 7 42 42 0 -1 4194304 10 0 0 0 250 50 0 0")
    assert fields[1] == "7" and fields[11:13] == ["250", "50"]


@pytest.mark.parametrize("text", ["", "42 ngspice R 7", "42 (ngspice) R 7 42", "42 (ngspice) R x 42 42 0 -1 4 1 0 0 0 a b"])
def test_a_garbled_stat_line_fails(text):
    with pytest.raises(ngspice_cpu.StatError):
        ngspice_cpu.stat_fields(text)


def test_a_missing_process_fails():
    with pytest.raises(ngspice_cpu.StatError):
        ngspice_cpu.cpu_seconds(2 ** 22 + 12345)
