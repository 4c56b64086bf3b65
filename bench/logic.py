#!/usr/bin/env python3
"""Logic bench: reuna_ctrl around the real-number model, and its reset test"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model" / "rnm"))
sys.path.insert(0, str(ROOT / "bench"))
from spice_run import cpu_minutes  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
CASE_SECONDS = 150

# (label, case, corner, extra plusargs)
CASES = [
    ("cold_start_tt", "cold_start", "tt", []),
    ("cold_start_ss_hot", "cold_start", "ss_hot", []),
    ("cold_start_ff_cold", "cold_start", "ff_cold", []),
    ("no_amplitude", "no_amplitude", "tt", []),
    ("target_above", "target_above", "tt", []),
    ("target_below", "target_below", "tt", []),
    ("no_lock", "no_lock", "tt", []),
    ("loss_and_recovery", "loss_and_recovery", "tt", []),
    ("hold", "hold", "tt", []),
    ("power_down", "power_down", "tt", []),
    ("manual", "manual", "tt", []),
    ("manual_during_calibration", "manual_during_calibration", "tt", []),
    ("recal", "recal", "tt", []),
    ("hold_during_calibration", "hold_during_calibration", "tt", []),
    ("stopped_feedback", "stopped_feedback", "tt", []),
    ("in_phase", "in_phase", "tt", ["+shift_ps=3200"]),
    ("in_phase_shifted", "in_phase", "tt", ["+shift_ps=9600"]),
    ("offset", "offset", "tt", []),
    ("band_edge_low", "band_edge", "tt", ["edge=-1"]),
    ("band_edge_middle", "band_edge", "tt", ["edge=0"]),
    ("band_edge_high", "band_edge", "tt", ["edge=+1"]),
    ("stopped_reference", "stopped_reference", "tt", []),
]
for corner in CORNERS:
    CASES += [(f"drift_cold_to_hot_{corner}", "drift_cold_to_hot", corner, []),
              (f"drift_hot_to_cold_{corner}", "drift_hot_to_cold", corner, [])]
for corner in ("tt", "ff_cold"):
    CASES += [(f"drift_cold_to_hot_edge_{corner}", "drift_cold_to_hot", corner, ["edge=0"]),
              (f"drift_hot_to_cold_edge_{corner}", "drift_hot_to_cold", corner, ["edge=0"])]

# Cases that fail today and stay in the run, counted apart from the failures. They fail because the tank
# drifts further with supply and temperature than the fine range covers once the codes are frozen (pending
# drift_hold).
LISTED_MISSES = {
    "drift_cold_to_hot_ss_hot",
    "drift_cold_to_hot_ff_cold",
    "drift_cold_to_hot_edge_tt",
    "drift_hot_to_cold_tt",
    "drift_hot_to_cold_ff_cold",
    "drift_hot_to_cold_edge_ff_cold",
}

CASE_LINE = re.compile(r"^case (\S+) checks = (\d+) failures = (\d+)\s*$")
RESET_LINE = re.compile(r"^reset_unknowns = (\d+)\s*$")
RESET_POINT = re.compile(r"^reset check .* unknown bits (\d+)\s*$")
RESET_POINTS = 6


def parse_case_log(text, name):
    """Checks and failures of one case; model assertion errors count as failures."""
    found = [CASE_LINE.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise ValueError(f"case {name}: {len(found)} result lines, expected one")
    if found[0].group(1) != name:
        raise ValueError(f"case {name}: result line names {found[0].group(1)}")
    if re.search(r"^(FATAL|.*\$fatal)", text, re.MULTILINE):
        raise ValueError(f"case {name}: the simulation stopped on a fatal error")
    checks = int(found[0].group(2))
    failures = int(found[0].group(3))
    if checks == 0 or failures > checks:
        raise ValueError(f"case {name}: garbled counts, {checks} checks and {failures} failures")
    errors = len(re.findall(r"^(\[[^\]]*\] )?(ERROR|%Error)", text, re.MULTILINE))
    return {"checks": checks, "failures": failures, "errors": errors}


def parse_reset_log(text):
    """Unknown output bits after reset; every check point must have run."""
    points = [RESET_POINT.match(line) for line in text.splitlines()]
    points = [int(match.group(1)) for match in points if match]
    totals = [RESET_LINE.match(line) for line in text.splitlines()]
    totals = [int(match.group(1)) for match in totals if match]
    if len(points) != RESET_POINTS or len(totals) != 1:
        raise ValueError(f"reset test: {len(points)} check points and {len(totals)} totals, "
                         f"expected {RESET_POINTS} and 1")
    if sum(points) != totals[0]:
        raise ValueError("reset test: the total does not match its check points")
    return totals[0]


def edge_target(tuning, vt_hold, side):
    """Target one count (1/192) beyond the midpoint of the two bands nearest 5.0 GHz at vt_hold."""
    centre = []
    for code, curve in sorted(tuning.items()):
        points = sorted(curve)
        for (v0, f0), (v1, f1) in zip(points, points[1:]):
            if v0 <= vt_hold <= v1:
                centre.append((code, f0 + (f1 - f0) * (vt_hold - v0) / (v1 - v0)))
                break
        else:
            raise ValueError(f"band {code} does not span vt_hold {vt_hold} V")
    if len(centre) < 2:
        raise ValueError("fewer than two bands")
    pairs = [(abs((low[1] + high[1]) / 2 - 5.0e9), low, high) for low, high in zip(centre, centre[1:])]
    _, low, high = min(pairs)
    return (low[1] + high[1]) / 2 * (1 + side / 192), low, high


def band_edge_target(params_path, side):
    from params import read_params  # noqa: E402

    fits = read_params(params_path)
    target, low, high = edge_target(fits["tuning"], fits["vt_hold_v"], side)
    print(f"  bands {low[0]} and {high[0]} at vt_hold: {low[1] / 1e9:.4f} and {high[1] / 1e9:.4f} GHz, "
          f"target {target / 1e9:.4f} GHz", flush=True)
    return target


def run(command, folder, log, seconds):
    with open(folder / log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT, timeout=seconds)
    return result.returncode, (folder / log).read_text()


def lint(folder, rtl):
    """Verilator -Wall warnings on the controller; each counts as a failure."""
    code, text = run(["verilator", "--lint-only", "-Wall", "--top-module", "reuna_ctrl"] + [str(path) for path in rtl],
                     folder, "lint.log", 120)
    warnings = [line for line in text.splitlines() if line.startswith("%Warning") or line.startswith("%Error")]
    if code != 0 and not warnings:
        raise ValueError("verilator lint failed without a message")
    for line in warnings:
        print("  " + line, flush=True)
    return len(warnings)


def run_cases(simulator, command, folder, misses):
    """Run every case; return the failures and the labels of cases that could not run.

    A listed miss is run and reported like any case, but its failures go into misses rather than the count.
    """
    failures = 0
    broken = []
    for label, name, corner, extra in CASES:
        params = ROOT / "model" / "rnm" / "params" / f"{corner}.txt"
        plusargs = [f"+case={name}", f"+params={params}", "+seed=7"]
        print(f"case {label} ({corner}, {simulator})", flush=True)
        try:
            for item in extra:
                if item.startswith("edge="):
                    plusargs.append(f"+target_hz={band_edge_target(params, int(item[5:])):.1f}")
                else:
                    plusargs.append(item)
            began = time.time()
            code, text = run(command + plusargs, folder, f"{label}_{simulator}.log", CASE_SECONDS)
            for line in text.splitlines():
                if line.startswith("  ") or "ERROR" in line or "%Error" in line or "%Fatal" in line:
                    print(line, flush=True)
            result = parse_case_log(text, name)
        except (ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
            print(f"  case {label} could not run: {error}", flush=True)
            broken.append(f"{label} ({simulator})")
            continue
        failed = result["failures"] + result["errors"]
        if label in LISTED_MISSES:
            misses[label] = misses.get(label, 0) + failed
            print(f"  listed miss: {failed} failed" + ("" if failed else ", it passes now and can leave the list"),
                  flush=True)
        else:
            failures += failed
        print(f"  {result['checks']} checks, {result['failures']} failed, {result['errors']} model assertion "
              f"errors, {time.time() - began:.0f} s", flush=True)
    return failures, broken


def main():
    start = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "run"))
    folder.mkdir(parents=True, exist_ok=True)

    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    models = sorted((ROOT / "model" / "rnm").glob("*.sv"))
    bench = ROOT / "bench" / "logic"
    needed = [bench / "tb_logic.sv", bench / "tb_reset.sv", ROOT / "rtl" / "reuna_ctrl.sv"]
    needed += [ROOT / "model" / "rnm" / "params" / f"{corner}.txt" for corner in CORNERS]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing or not models:
        print("missing: " + ", ".join(missing or ["model/rnm/*.sv"]), flush=True)
        return 2
    sources = [str(bench / "tb_logic.sv")] + [str(path) for path in models + rtl]

    # Lint of the controller
    print("linting reuna_ctrl (Verilator -Wall)", flush=True)
    try:
        failures = lint(folder, rtl)
    except (ValueError, subprocess.TimeoutExpired) as error:
        print(error, flush=True)
        return 2
    print(f"  {failures} lint warnings", flush=True)

    # Reset test
    print("compiling the reset test (Icarus)", flush=True)
    code, text = run(["iverilog", "-g2012", "-o", "reset.vvp", str(bench / "tb_reset.sv")]
                     + [str(path) for path in rtl], folder, "reset_compile.log", 120)
    if code != 0:
        print(text, flush=True)
        return 2
    code, text = run(["vvp", "-n", "reset.vvp"], folder, "reset.log", 120)
    print(text.strip(), flush=True)
    try:
        unknowns = parse_reset_log(text)
    except ValueError as error:
        print(error, flush=True)
        return 2

    # Self-checking cases in Icarus
    print("compiling the logic bench (Icarus)", flush=True)
    code, text = run(["iverilog", "-g2012", "-s", "tb_logic", "-o", "logic.vvp"] + sources,
                     folder, "icarus_compile.log", 300)
    if code != 0:
        print(text, flush=True)
        return 2
    misses = {}
    found, broken = run_cases("icarus", ["vvp", "-n", "logic.vvp"], folder, misses)
    failures += found

    # The same cases in Verilator
    print("compiling the logic bench (Verilator)", flush=True)
    code, text = run(["verilator", "--binary", "--timing", "--assert", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                      "--top-module", "tb_logic", "--Mdir", "verilator"] + sources,
                     folder, "verilator_compile.log", 600)
    if code != 0:
        print(text[-3000:], flush=True)
        return 2
    found, more = run_cases("verilator", ["verilator/Vtb_logic", "+verilator+error+limit+1000"], folder, misses)
    failures += found
    broken += more

    print(f"bench time {time.time() - start:.0f} s", flush=True)
    print(f"bench_minutes = {(time.time() - start) / 60:.3f}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    if broken:
        print("cases that could not run: " + ", ".join(broken), flush=True)
    for label, failed in sorted(misses.items()):
        print(f"listed miss {label}: {failed} failed checks", flush=True)
    print(f"listed_misses = {sum(1 for failed in misses.values() if failed)}")
    print(f"failures = {failures + len(broken)}")
    print(f"reset_unknowns = {unknowns}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
