#!/usr/bin/env python3
"""Reuna filter bench"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "model")]

import blocks  # noqa: E402
import loop as loop_model  # noqa: E402
import pll_measure as measure  # noqa: E402
import pump_fit  # noqa: E402
import tank  # noqa: E402
from spice_run import cpu_minutes, workers  # noqa: E402

BAND = tank.TRIM_BAND
NEAR_SPAN = 0.05


def filter_values(corner):
    """R, C1 and C2 of the filter from its impedance at the vtune pin."""
    pump_fit.run(corner, "filter_impedance", pump_fit.filter_deck(corner))
    wave = measure.read_wrdata(Path(corner["folder"]) / "filter_impedance.txt", ["real", "imag"])
    values = pump_fit.fit_filter(wave["time"], wave["real"] + 1j * wave["imag"])
    print(f"  filter: R {values['r_ohm'] / 1e3:.2f} kohm, C1 {values['c1_f'] * 1e12:.2f} pF, "
          f"C2 {values['c2_f'] * 1e12:.3f} pF, fit within {values['fit_error'] * 100:.2f}%", flush=True)
    return values


def pump_deck(corner, code):
    """The pump fit's current deck at one code, without its threshold sweep, and the capacitance on vtune."""
    netlist = pump_fit.pump_deck(corner).split(".control")[0].splitlines()
    steps = [
        "op",
        "let vddv = v(vdd)",
        'set hi = "$&vddv"',
        f"alter vicp0 = {'$hi' if code & 1 else '0'}",
        f"alter vicp1 = {'$hi' if code >> 1 else '0'}",
    ]

    # settle vtune on its target by moving the source, because the pin current drops across the resistor
    for side, up, down, sign in (("up", "$hi", "0", "-"), ("down", "0", "$hi", "")):
        steps += [
            f"alter vup = {up}",
            f"alter vdn = {down}",
            f"set vset = {pump_fit.VTUNE}",
            "repeat 4",
            "  alter vvt = $vset",
            "  op",
            f"  let next = $vset + {pump_fit.VTUNE} - v(vtune)",
            '  set vset = "$&next"',
            "end",
            f"let current = {sign}i(vmeas)",
            f"let miss = abs(v(vtune) - {pump_fit.VTUNE})",
            "if miss lt 1e-4",
            f"  echo \"i_{side} = $&current\"",
            "end",
        ]

    # capacitance at the pin, both switches off
    steps += [
        "alter vup = 0",
        "alter vdn = 0",
        f"alter vvt = {pump_fit.VTUNE}",
        "ac lin 4 10meg 40meg",
        "let cpin = imag(i(vmeas)/v(vtune))/(2*pi*frequency)",
        "let c40 = cpin[3]",
        "echo \"c_vtune = $&c40\"",
        "quit",
    ]
    return "\n".join(netlist + pump_fit.control(steps))


def pump_values(corner, code):
    """Up and down currents at one code and the pump's own capacitance on vtune."""
    log = pump_fit.run(corner, f"pump_code{code}", pump_deck(corner, code))
    found = pump_fit.read_figures(log, ["i_up", "i_down", "c_vtune"])
    if not all(0 < found[name] < 1e-3 for name in ("i_up", "i_down")):
        raise measure.MeasureError(f"pump currents out of range: {found}")
    if not 0 <= found["c_vtune"] < 1e-12:
        raise measure.MeasureError(f"pump capacitance {found['c_vtune']:.3g} F out of range")
    print(f"  pump: code {code}, up {found['i_up'] * 1e6:.1f} uA, down {found['i_down'] * 1e6:.1f} uA, "
          f"{found['c_vtune'] * 1e15:.1f} fF on vtune", flush=True)
    return (found["i_up"], found["i_down"]), found["c_vtune"]


def static_pair(corner, code):
    """The loaded tank at band 8 and the trimmed code, NEAR_SPAN below and above vt_hold."""
    with ThreadPoolExecutor(workers(2)) as pool:
        below = pool.submit(tank.static_point, corner, BAND, code, "static_below", above_hold=-NEAR_SPAN)
        above = pool.submit(tank.static_point, corner, BAND, code, "static_above", above_hold=NEAR_SPAN)
        return below.result(), above.result()


def gain(points):
    """Kvco in Hz/V between two static points, refused where it is not positive.

    The pump is wired for a frequency that rises with vtune, so a flat or falling curve at the point
    leaves the loop without negative feedback and no margin to give.
    """
    if len(points) != 2:
        raise measure.MeasureError(f"two static points are needed, {len(points)} given")
    for point in points:
        missing = [name for name in ("vtune", "hertz") if name not in point]
        if missing:
            raise measure.MeasureError(f"a static point lacks {', '.join(missing)}")
    low, high = sorted(points, key=lambda point: point["vtune"])
    values = [low["vtune"], low["hertz"], high["vtune"], high["hertz"]]
    if not all(np.isfinite(value) for value in values) or min(low["hertz"], high["hertz"]) <= 0:
        raise measure.MeasureError(f"the static points {values} are not finite positive figures")
    if not high["vtune"] - low["vtune"] > 1e-3:
        raise measure.MeasureError(f"the static points sit at one vtune, {low['vtune']:.4f} and {high['vtune']:.4f} V")
    slope = (high["hertz"] - low["hertz"]) / (high["vtune"] - low["vtune"])
    if not slope > 0:
        raise measure.MeasureError(f"Kvco {slope / 1e6:.1f} MHz/V at band {BAND} and vt_hold is not positive, "
                                   "and the pump is wired for a rising curve")
    return slope


def swing_between(points):
    """vtune, frequency, swing, common level and vt_hold midway between two static points, where the load ramp is centred."""
    names = ("vtune", "hertz", "amplitude", "common", "vt_hold")
    for point in points:
        missing = [name for name in names if name not in point]
        if missing:
            raise measure.MeasureError(f"a static point lacks {', '.join(missing)}")
    middle = {name: float(np.mean([point[name] for point in points])) for name in names}
    if not all(np.isfinite(value) for value in middle.values()) or middle["amplitude"] <= 0:
        raise measure.MeasureError(f"the static points give no swing to drive the bank with: {middle}")
    return middle


def varactor_load(corner, state):
    """Capacitance of the bank's varactor gates on vtune, swung as the tank swings between the static points."""
    farads = blocks.load_capacitance(corner, BAND, state["vtune"], state)
    if not 0 < farads < 1e-12:
        raise measure.MeasureError(f"varactor load {farads:.3g} F out of range")
    return farads


def judge(values, pair, c_pump, kvco, load):
    """Closed-loop bandwidth in Hz and phase margin in degrees, the loop built as bench blocks builds it."""
    fitted = {"icp": {blocks.PUMP_CODE: pair}, "filter": {name: values[name] for name in ("r_ohm", "c1_f", "c2_f")}}
    loop = loop_model.loop_at(fitted, {"band": BAND, "kvco_hz_per_v": kvco, "c_vtune_f": c_pump + load},
                              blocks.PUMP_CODE)
    return loop_model.bandwidth(loop), loop_model.phase_margin(loop)


def run(corner):
    """Filter, pump, trim, gain and load at band 8 and vt_hold, then the loop model."""
    code = blocks.PUMP_CODE
    values = filter_values(corner)
    pair, c_pump = pump_values(corner, code)

    # trim, then the gain at band 8 and vt_hold
    trim = blocks.trimmed(corner)
    points = static_pair(corner, trim["code"])
    kvco = gain(points)
    state = swing_between(points)
    print(f"  gain: Kvco {kvco / 1e6:.1f} MHz/V between {points[0]['vtune']:.3f} and {points[1]['vtune']:.3f} V",
          flush=True)

    # load and loop
    load = varactor_load(corner, state)
    hertz, margin = judge(values, pair, c_pump, kvco, load)
    print(f"  loop: bandwidth {hertz / 1e6:.3f} MHz, phase margin {margin:.2f} deg", flush=True)
    return {
        "phase_margin_deg": margin,
        "bandwidth_mhz": hertz / 1e6,
        "r_kohm": values["r_ohm"] / 1e3,
        "c1_pf": values["c1_f"] * 1e12,
        "c2_pf": values["c2_f"] * 1e12,
        "fit_error_pct": values["fit_error"] * 100,
        "kvco_mhz_per_v": kvco / 1e6,
        "icp_ua": loop_model.pump_current(pair, BAND) * 1e6,
        "pump_code": code,
        "c_pump_ff": c_pump * 1e15,
        "varactor_load_ff": load * 1e15,
        "vtune_v": state["vtune"],
        "bias_code": trim["code"],
    }


def main():
    corner = blocks.environment()
    print(f"filter bench at {corner['corner']}, {corner['vdd']} V", flush=True)
    started = time.time()
    try:
        figures = run(corner)
    except (measure.MeasureError, ValueError) as error:
        sys.exit(f"filter.py: {error}")
    figures["bench_minutes"] = (time.time() - started) / 60
    figures["cpu_minutes"] = cpu_minutes()
    blocks.print_figures(figures)


if __name__ == "__main__":
    main()
