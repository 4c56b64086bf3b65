"""Bank code overlap"""

import math
import os
import sys
from pathlib import Path

TABLE = "bank_cdiff.txt"
CODES = range(16)
VTUNE_LOW = 0.4
VTUNE_HIGH = 1.4
VTUNE_STEPS = 0.8
MIDDLE_CODE = 8
FREQUENCY = 5.0e9


class MeasureError(Exception):
    pass


def millivolts(vtune):
    return int(round(vtune * 1e3))


def read_table(path):
    """Map (code, vtune in mV) to (Cdiff in F, parallel conductance in S)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no table at {path}")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 4:
            raise MeasureError(f"{path.name} line {number}: expected 4 fields, got {len(fields)}: {text!r}")
        try:
            code, vtune, cdiff, conductance = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number: {text!r}") from None
        if not all(math.isfinite(value) for value in (code, vtune, cdiff, conductance)):
            raise MeasureError(f"{path.name} line {number}: not finite: {text!r}")
        if code != int(code) or int(code) not in CODES:
            raise MeasureError(f"{path.name} line {number}: code {fields[0]} is not 0 to {CODES[-1]}")
        key = (int(code), millivolts(vtune))
        if key in points:
            raise MeasureError(f"{path.name} line {number}: code {key[0]} at {vtune} V appears twice")
        points[key] = (cdiff, conductance)
    if not points:
        raise MeasureError(f"{path.name} holds no points")
    return points


def check_grid(points):
    """Return the vtune grid in mV, which every code must share."""
    grids = {code: sorted(vtune for point_code, vtune in points if point_code == code) for code in CODES}
    missing = [code for code in CODES if not grids[code]]
    if missing:
        raise MeasureError(f"codes missing from the table: {missing}")
    grid = sorted(set().union(*grids.values()))
    for code in CODES:
        lost = sorted(set(grid) - set(grids[code]))
        if lost:
            raise MeasureError(f"code {code} lacks vtune points {[vtune / 1e3 for vtune in lost]} V")
    for end in (VTUNE_LOW, VTUNE_HIGH):
        if millivolts(end) not in grid:
            raise MeasureError(f"no point at vtune {end} V")
    return grid


def overlap(points):
    """Worst step-to-swing ratio over adjacent codes, with the figures around it."""
    grid = check_grid(points)
    low, high = millivolts(VTUNE_LOW), millivolts(VTUNE_HIGH)

    # varactor swing of every code over the vtune window
    swing = {}
    for code in CODES:
        swing[code] = abs(points[(code, low)][0] - points[(code, high)][0])
        if swing[code] <= 0:
            raise MeasureError(f"code {code} has no capacitance swing between {VTUNE_LOW} and {VTUNE_HIGH} V")

    # worst step of each adjacent pair over vtune
    pairs = []
    for code in CODES[:-1]:
        steps = [(points[(code + 1, vtune)][0] - points[(code, vtune)][0], vtune) for vtune in grid]
        step, vtune = max(steps, key=lambda item: abs(item[0]))
        smaller = min(swing[code], swing[code + 1])
        pairs.append({"code": code, "step": step, "vtune": vtune / 1e3, "swing": smaller,
                      "ratio": abs(step) / smaller})

    # loss of the bank as a parallel conductance
    quality = []
    for (code, vtune), (cdiff, conductance) in points.items():
        if conductance <= 0:
            raise MeasureError(f"code {code} at {vtune / 1e3} V has non-positive conductance {conductance:g} S")
        quality.append(2 * math.pi * FREQUENCY * cdiff / conductance)

    capacitances = [cdiff for cdiff, _ in points.values()]
    rising = [min(points[(code + 1, vtune)][0] - points[(code, vtune)][0] for vtune in grid) for code in CODES[:-1]]
    worst = max(pairs, key=lambda pair: pair["ratio"])
    return {
        "pairs": pairs,
        "worst": worst,
        "figures": {
            "step_to_fine_max": worst["ratio"],
            "cdiff_min_ff": min(capacitances) * 1e15,
            "cdiff_max_ff": max(capacitances) * 1e15,
            "swing_min_ff": min(swing.values()) * 1e15,
            "step_max_ff": max(abs(pair["step"]) for pair in pairs) * 1e15,
            "step_min_ff": min(rising) * 1e15,
            "q_min": min(quality),
        },
    }


def code_steps(points, vtune=VTUNE_STEPS):
    """Capacitance step from every code to the next at one vtune, keyed by the lower code."""
    key = millivolts(vtune)
    missing = [code for code in CODES if (code, key) not in points]
    if missing:
        raise MeasureError(f"codes {missing} have no point at vtune {vtune} V")
    return {code: points[(code + 1, key)][0] - points[(code, key)][0] for code in CODES[:-1]}


def capacitance(points, code=MIDDLE_CODE, vtune=VTUNE_STEPS):
    """Differential capacitance of one code at one vtune, in F."""
    key = (code, millivolts(vtune))
    if key not in points:
        raise MeasureError(f"code {code} has no point at vtune {vtune} V")
    return points[key][0]


def step_spread(steps):
    """Each step's distance from the mean of its two neighbouring steps, as a share of that mean.

    An end step has one neighbour and takes it alone. Returns the shares and the code of the worst.
    """
    codes = sorted(steps)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError(f"steps from codes {codes} are not two or more adjacent steps")
    shares = {}
    for code in codes:
        neighbours = [steps[other] for other in (code - 1, code + 1) if other in steps]
        mean = sum(neighbours) / len(neighbours)
        if mean <= 0:
            raise MeasureError(f"the steps beside code {code} do not rise: mean {mean * 1e15:.3f} fF")
        shares[code] = abs(steps[code] - mean) / mean
    worst = max(shares, key=shares.get)
    return shares, worst


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    else:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / TABLE
    print(f"bank overlap: reading {path}", flush=True)
    try:
        points = read_table(path)
        result = overlap(points)
        steps = code_steps(points)
        shares, spread_code = step_spread(steps)
        middle = capacitance(points)
    except MeasureError as error:
        print(f"bank overlap failed: {error}", file=sys.stderr)
        return 1

    # report every pair, then the figures
    for pair in result["pairs"]:
        print(f"  codes {pair['code']:2d}-{pair['code'] + 1:2d}: step {pair['step'] * 1e15:6.2f} fF "
              f"at {pair['vtune']:.2f} V, swing {pair['swing'] * 1e15:6.2f} fF, ratio {pair['ratio']:.3f}")
    worst = result["worst"]
    print(f"worst pair is codes {worst['code']} and {worst['code'] + 1}")

    # report the code steps at one vtune beside their spread
    print(f"code steps at vtune {VTUNE_STEPS} V, each against the mean of its neighbours:")
    for code, step in steps.items():
        print(f"  codes {code:2d}-{code + 1:2d}: step {step * 1e15:6.3f} fF, spread {shares[code]:.3f}")
    print(f"widest spread is the step from code {spread_code} to {spread_code + 1}")
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    print(f"step_spread_max = {shares[spread_code]:.6g}")
    print(f"cdiff_code{MIDDLE_CODE}_ff = {middle * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
