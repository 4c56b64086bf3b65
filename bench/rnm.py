#!/usr/bin/env python3
"""Reuna real-number model runs"""

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pll_measure as measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = sorted((ROOT / "model" / "rnm").glob("*.sv"))
CONTROLLER = sorted((ROOT / "rtl").glob("*.sv"))
COLD_START = ROOT / "bench" / "rnm_cold_start.sv"
STEP = ROOT / "bench" / "rnm_step.sv"
LOCK_ERROR_LIMIT = 50e-12
RUN_SECONDS = 600
FAILURE = re.compile(r"^(FATAL|ERROR|%Error|%Fatal)\b.*$", re.M)
RESULT = re.compile(r"^result cold_start_us (\S+) phase_error_ps (\S+) status (\d+) band (\d+) bias (\d+) unknowns (\d+)$",
                    re.M)


class RnmError(Exception):
    """A model run that failed or gave no figure."""


def compile_model(folder, sources, top):
    """Compile sources with Icarus into folder; any compiler message that is an error fails."""
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise RnmError(f"missing source {', '.join(missing)}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)]
    print(f"  compiling {top} from {len(sources)} files", flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{top}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise RnmError(f"{top} did not compile: {(result.stdout + result.stderr).strip()[:2000]}")
    return image


def simulate(image, arguments, folder, name):
    """Run a compiled image; a non-zero exit, a fatal or an error line fails, and the log is kept."""
    folder = Path(folder).resolve()
    print(f"  {name}: simulation started", flush=True)
    started = time.time()
    try:
        result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise RnmError(f"{name}: no end after {RUN_SECONDS} s") from None
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    found = FAILURE.search(text)
    if result.returncode != 0 or found:
        reason = found[0] if found else f"exit {result.returncode}"
        raise RnmError(f"{name}: {reason}; see {folder / (name + '.log')}")
    print(f"  {name}: done in {time.time() - started:.1f} s", flush=True)
    return text


def cold_start(params_path, folder):
    """Reset release to lock flag of the controller around the models, with the state when the flag rose."""
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise RnmError(f"{params_path}: no such parameter file")
    if not CONTROLLER:
        raise RnmError("rtl/ holds no controller source")
    folder = Path(folder).resolve()
    image = compile_model(folder, [*CONTROLLER, *MODEL, COLD_START], "rnm_cold_start")
    text = simulate(image, [f"+params={params_path}", "+rnm_park_clock"], folder, "cold_start")
    for line in text.splitlines():
        if line.startswith("progress"):
            print(f"    {line}", flush=True)
    found = RESULT.search(text)
    if not found:
        raise RnmError(f"cold start printed no result; see {folder / 'cold_start.log'}")
    figures = {
        "cold_start_us": float(found[1]),
        "lock_phase_error_ps": float(found[2]),
        "cal_status": int(found[3]),
        "band": int(found[4]),
        "bias": int(found[5]),
    }
    if int(found[6]):
        raise RnmError(f"the controller gave {found[6]} unknown outputs after reset")
    figures["locked"] = abs(figures["lock_phase_error_ps"]) <= LOCK_ERROR_LIMIT * 1e12
    if not figures["locked"]:
        print(f"  no lock: the flag rose at {figures['cold_start_us']:.2f} us with {figures['lock_phase_error_ps']:.1f} ps "
              f"of phase error, over {LOCK_ERROR_LIMIT * 1e12:.0f} ps", flush=True)
    return figures


def read_edges(path):
    """Reference and feedback rising edges, and the first counted reference edge, of a step run."""
    path = Path(path)
    if not path.is_file():
        raise RnmError(f"{path}: no such edge file")
    edges = {"ref": [], "fb": [], "start": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or words[0] not in edges:
            raise RnmError(f"{path}:{number}: not an edge line: '{line[:60]}'")
        try:
            edges[words[0]].append(float(words[1]))
        except ValueError:
            raise RnmError(f"{path}:{number}: not a number: '{words[1][:30]}'") from None
    if len(edges["start"]) != 1:
        raise RnmError(f"{path}: {len(edges['start'])} start lines, one expected")
    return np.array(edges["ref"]), np.array(edges["fb"]), edges["start"][0]


def step_response(params_path, folder, band, bias, vtune, icp_code, step_s=300e-12, cycles=100, rise_s=50e-12):
    """Per-reference-cycle errors (s) of the model loop after a phase step, paired as the transistor run pairs them.

    The reference is placed step_s ahead of the open-loop feedback edge as the loop bench places its source, whose
    rise_s edge crosses mid-supply half a rise later.
    """
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise RnmError(f"{params_path}: no such parameter file")
    if not (0 <= band < 16 and 0 <= bias < 32 and 0 <= icp_code < 4 and cycles >= 1 and 0 <= rise_s < 1e-9):
        raise RnmError(f"out of range: band {band}, bias {bias}, icp {icp_code}, cycles {cycles}, rise {rise_s}")
    folder = Path(folder).resolve()
    image = compile_model(folder, [*MODEL, STEP], "rnm_step")
    arguments = [f"+params={params_path}", f"+band={band}", f"+bias={bias}", f"+icp={icp_code}",
                 f"+rnm_vtune={vtune:.6f}", f"+step_ps={step_s * 1e12:.6f}", f"+rise_ps={rise_s * 1e12:.6f}",
                 f"+cycles={cycles}",
                 "+edges=step_edges.txt", "+rnm_park_clock"]
    simulate(image, arguments, folder, "step")
    reference, feedback, start = read_edges(folder / "step_edges.txt")
    try:
        errors = measure.edge_errors(reference, feedback, start - 1e-12)
    except measure.MeasureError as error:
        raise RnmError(f"step run: {error}") from None
    if errors.size < cycles:
        raise RnmError(f"step run paired {errors.size} edges, {cycles} needed")
    return [float(error) for error in errors[:cycles]]


def model_error_pct(model_errors, transistor_errors, step_s):
    """Largest difference between two error responses over the cycles they share, in percent of the step."""
    model = np.asarray(model_errors, dtype=float)
    transistors = np.asarray(transistor_errors, dtype=float)
    if model.ndim != 1 or transistors.ndim != 1:
        raise RnmError("each response must be a flat list of per-cycle errors")
    if model.size == 0 or transistors.size == 0:
        raise RnmError("an error response is empty")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise RnmError("an error response holds a value that is not finite")
    if not (isinstance(step_s, (int, float)) and math.isfinite(step_s) and step_s > 0):
        raise RnmError(f"the step must be a positive time: {step_s!r}")
    shared = min(model.size, transistors.size)
    return float(np.max(np.abs(model[:shared] - transistors[:shared])) / step_s * 100)


def read_errors(path):
    """Errors (s) of a phase_error file written by the loop bench: time, error and vtune on each line."""
    path = Path(path)
    if not path.is_file():
        raise RnmError(f"{path}: no such error file")
    errors = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 3:
            raise RnmError(f"{path}:{number}: expected time, error and vtune")
        try:
            errors.append(float(words[1]))
        except ValueError:
            raise RnmError(f"{path}:{number}: not a number: '{words[1][:30]}'") from None
    if not errors:
        raise RnmError(f"{path}: no errors")
    return errors


def main():
    parser = argparse.ArgumentParser(description="Reuna real-number model runs")
    commands = parser.add_subparsers(dest="command", required=True)
    start = commands.add_parser("cold-start", help="reset release to lock flag with the controller")
    start.add_argument("params")
    start.add_argument("--folder", default=str(ROOT / "build" / "rnm" / "cold_start"))
    step = commands.add_parser("step", help="phase step from a preset, manual codes")
    step.add_argument("params")
    step.add_argument("--band", type=int, required=True)
    step.add_argument("--bias", type=int, required=True)
    step.add_argument("--vtune", type=float, required=True)
    step.add_argument("--icp", type=int, default=0)
    step.add_argument("--step", type=float, default=300e-12)
    step.add_argument("--cycles", type=int, default=100)
    step.add_argument("--rise", type=float, default=50e-12, help="rise time of the bench's reference source")
    step.add_argument("--transistors", help="phase_error_transistors.txt of a loop bench run, to compare with")
    step.add_argument("--folder", default=str(ROOT / "build" / "rnm" / "step"))
    arguments = parser.parse_args()

    try:
        if arguments.command == "cold-start":
            print(f"cold start with {arguments.params}", flush=True)
            figures = cold_start(arguments.params, arguments.folder)
            for name, value in figures.items():
                print(f"{name} = {value:g}")
            if not figures["locked"]:
                return 1
        else:
            print(f"phase step with {arguments.params}, band {arguments.band}, bias {arguments.bias}, "
                  f"vtune {arguments.vtune} V, pump code {arguments.icp}", flush=True)
            errors = step_response(arguments.params, arguments.folder, arguments.band, arguments.bias,
                                   arguments.vtune, arguments.icp, arguments.step, arguments.cycles, arguments.rise)
            for index, error in enumerate(errors):
                print(f"cycle {index} error_ps {error * 1e12:.2f}")
            print(f"phase_error_ps = {abs(measure.worst_of_last(errors, min(32, len(errors)))) * 1e12:.2f}")
            if arguments.transistors:
                transistors = read_errors(arguments.transistors)
                print(f"model_error_pct = {model_error_pct(errors, transistors, arguments.step):.2f} "
                      f"over {min(len(errors), len(transistors))} cycles")
    except (RnmError, measure.MeasureError) as error:
        sys.exit(f"rnm.py: {error}")


if __name__ == "__main__":
    sys.exit(main())
