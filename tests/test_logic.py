"""Logic bench log parsing tests"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import logic  # noqa: E402

CASE_LOG = """case hold
  lock flag at 13.89 us, band 7, bias 18, phase error 2.8 ps
  pass  lock within 20 us of reset release
  FAIL  codes frozen for 10 us in hold
ERROR: model/rnm/reuna_rnm_lpf.sv:80: vtune outside its range
       Time: 1372800000  Scope: tb_logic.rnm
  FAIL  no auto-recalibration in hold
case hold checks = 9 failures = 2
"""

RESET_LOG = "\n".join(
    [f"reset check point {index:<20} unknown bits {bits}" for index, bits in enumerate([0, 3, 0, 0, 1, 0])]
    + ["reset_unknowns = 4"])


def test_case_failures_and_model_errors_are_counted():
    result = logic.parse_case_log(CASE_LOG, "hold")
    assert result == {"checks": 9, "failures": 2, "errors": 1}


def test_verilator_errors_are_counted():
    text = CASE_LOG.replace("ERROR: model", "[1372800000] %Error: model")
    assert logic.parse_case_log(text, "hold")["errors"] == 1


def test_clean_case_reads_zero():
    text = "case manual\n  pass  a\ncase manual checks = 5 failures = 0\n"
    assert logic.parse_case_log(text, "manual") == {"checks": 5, "failures": 0, "errors": 0}


@pytest.mark.parametrize("text", [
    "",                                                              # empty log
    CASE_LOG.replace("case hold checks = 9 failures = 2\n", ""),      # no result line
    CASE_LOG + "case hold checks = 9 failures = 2\n",                 # two result lines
    CASE_LOG.replace("checks = 9", "checks = x9"),                    # garbled count
    CASE_LOG.replace("checks = 9", "checks = 0"),                     # no checks ran
    CASE_LOG.replace("failures = 2", "failures = 12"),                # more failures than checks
    CASE_LOG.replace("case hold checks", "case manual checks"),       # another case's result
    CASE_LOG + "FATAL: bench/logic/tb_logic.sv:12: no +case given\n",  # stopped on a fatal
])
def test_garbled_or_missing_case_log_fails(text):
    with pytest.raises(ValueError):
        logic.parse_case_log(text, "hold")


def test_reset_unknowns_read():
    assert logic.parse_reset_log(RESET_LOG) == 4
    clean = RESET_LOG.replace("bits 3", "bits 0").replace("bits 1", "bits 0").replace("= 4", "= 0")
    assert logic.parse_reset_log(clean) == 0


@pytest.mark.parametrize("text", [
    "",
    RESET_LOG.replace("reset_unknowns = 4", ""),                      # no total
    "\n".join(RESET_LOG.splitlines()[1:]),                            # a check point missing
    RESET_LOG.replace("reset_unknowns = 4", "reset_unknowns = 0"),    # total disagrees
    RESET_LOG.replace("unknown bits 3", "unknown bits ?"),            # garbled point
])
def test_garbled_or_missing_reset_log_fails(text):
    with pytest.raises(ValueError):
        logic.parse_reset_log(text)


def test_edge_target_is_one_count_from_the_midpoint():
    # 60 MHz a band at vt_hold 0.8 V: band 4 at 5.01 GHz, band 5 at 4.95 GHz, edge at 4.98 GHz
    tuning = {band: [(0.4, 5.21e9 - band * 60e6), (1.2, 5.29e9 - band * 60e6)] for band in range(8)}
    high, low_band, high_band = logic.edge_target(tuning, 0.8, +1)
    low, _, _ = logic.edge_target(tuning, 0.8, -1)
    assert (low_band[0], high_band[0]) == (4, 5)
    assert high == pytest.approx(4.98e9 * (1 + 1 / 192))
    assert low == pytest.approx(4.98e9 * (1 - 1 / 192))


def test_edge_target_needs_vt_hold_inside_every_band():
    with pytest.raises(ValueError):
        logic.edge_target({0: [(0.4, 5.1e9), (0.7, 5.0e9)], 1: [(0.4, 5.0e9), (1.2, 4.9e9)]}, 0.8, 1)


def test_bench_expects_the_controllers_pump_code():
    print("logic bench: the testbench's pump code equals the controller's")
    root = Path(__file__).resolve().parents[1]
    pattern = r"localparam\s+logic\s*\[1:0\]\s*PumpCode\s*=\s*2'd(\d)\s*;"
    bench = re.findall(pattern, (root / "bench" / "logic" / "tb_logic.sv").read_text())
    controller = re.findall(pattern, (root / "rtl" / "reuna_ctrl.sv").read_text())
    assert len(bench) == 1 and len(controller) == 1
    assert bench == controller
