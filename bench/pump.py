#!/usr/bin/env python3
"""Detector, pump and filter in lock"""

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import blocks  # noqa: E402
import pll_measure as measure  # noqa: E402
import tank  # noqa: E402
import pump_fit  # noqa: E402
from pump_fit import DRIVERS, run  # noqa: E402
from spice_run import cpu_minutes, workers  # noqa: E402

BAND = 8
ICP_CODE = blocks.PUMP_CODE

REFERENCE_HZ = 156.25e6
PERIOD = 1 / REFERENCE_HZ
VTUNES = (0.4, 0.9, 1.4)
CODES = (0, 1, 2, 3)
NOMINAL_CURRENT = {0: 100e-6, 1: 150e-6, 2: 200e-6, 3: 250e-6}
# The circuit rests at its operating point until the first edge, so an earlier edge gives the same waveform.
FIRST_EDGE = 0.5e-9
# A run placed within a few ps of zero charge has settled to 0.01 fC by its second cycle, where one placed
# 70 ps away still drifts by 4% a cycle at its third, so every run is placed near zero charge.
OFFSET_CYCLES = 2
SPUR_CYCLES = 4
RIPPLE_CYCLES = 2
STEP = 10e-12
COARSE_STEP = 20e-12
# clock edge to fb's edge at the pins at tt, for the first runs; later runs take it from a run before
FEEDBACK_DELAY = 0.193e-9
PAIR_LEAD = 20e-12
PAIR_SPREAD = 10e-12
LOCK_SPREAD = 2e-12
KVCO_SPAN_V = 0.1
UNIT_MIM_F_PER_UM2 = 2e-15
# band 8's varactor load at vt_hold at tt (bench blocks, extracted bank)
TYPICAL_VARACTOR_F = 340e-15


def spur_dbc(kvco_hz_per_v, ripple_peak_v, reference_hz=REFERENCE_HZ):
    """Reference spur of narrowband FM: 20 log10(Kvco * Vripple / (2 * f_ref))."""
    kvco, ripple = abs(kvco_hz_per_v), ripple_peak_v
    if not (math.isfinite(kvco) and math.isfinite(ripple)) or kvco == 0 or ripple <= 0 or reference_hz <= 0:
        raise measure.MeasureError(f"no spur from Kvco {kvco_hz_per_v!r} Hz/V and ripple {ripple_peak_v!r} V")
    return 20 * math.log10(kvco * ripple / (2 * reference_hz))


def fundamental_phasor(time, value, frequency, start, cycles):
    """Complex peak amplitude of value's component at frequency over whole cycles from start.

    A straight drift is taken out first, from the difference of the first and last cycles' means,
    because a ramp over whole cycles has a component at every harmonic.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    period = 1 / frequency
    stop = start + cycles * period
    if cycles < 2 or time.size < 2 or time[0] > start or time[-1] < stop:
        raise measure.MeasureError(f"the waveform does not hold {cycles} whole cycles from {start:.3e} s")
    count = 2000 * cycles
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    sampled = np.interp(grid, time, value)
    means = sampled.reshape(cycles, -1).mean(axis=1)
    slope = (means[-1] - means[0]) / ((cycles - 1) * period)
    sampled = sampled - slope * (grid - (start + stop) / 2)
    return complex(2 * np.mean(sampled * np.exp(-2j * np.pi * frequency * grid)))


def fundamental(time, value, frequency, start, cycles):
    """Peak amplitude of value's component at frequency over whole cycles from start."""
    return abs(fundamental_phasor(time, value, frequency, start, cycles))


def charge_ripple(first, second):
    """Change of the ripple phasor per coulomb of net charge a cycle, on the line through two (charge, phasor) points.

    A net charge each cycle steps vtune once a cycle, and the sawtooth left after the drift is taken out
    adds to the ripple in proportion to the charge, about 0.7 mV a fC here.
    """
    (charge_a, phasor_a), (charge_b, phasor_b) = first, second
    values = (charge_a, charge_b, phasor_a.real, phasor_a.imag, phasor_b.real, phasor_b.imag)
    if not all(math.isfinite(value) for value in values):
        raise measure.MeasureError("a ripple or a charge is not finite")
    if charge_a == charge_b:
        raise measure.MeasureError("two different charges are needed to find the ripple at zero charge")
    return (phasor_b - phasor_a) / (charge_b - charge_a)


def zero_charge_ripple(first, second):
    """Ripple phasor at zero net charge, on the line through two (charge, phasor) points."""
    charge_a, phasor_a = first
    return phasor_a - charge_a * charge_ripple(first, second)


def zero_charge_offset(first, second):
    """Offset at which the net charge per cycle is zero, from two (offset, charge) points on a line.

    The charge must rise as fb lags further, or the pump's sense or the edges are swapped.
    """
    (offset_a, charge_a), (offset_b, charge_b) = first, second
    if offset_a == offset_b:
        raise measure.MeasureError("two different offsets are needed to find the zero-charge offset")
    gain = (charge_b - charge_a) / (offset_b - offset_a)
    if not gain > 0:
        raise measure.MeasureError(f"the net charge falls as fb lags ({gain * 1e6:.1f} uA), so the sense is swapped")
    return offset_a - charge_a / gain, gain


def net_charge(time, current, start, stop):
    """Charge carried by a current between two moments, by the trapezoid rule."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or time[0] > start or time[-1] < stop:
        raise measure.MeasureError(f"no current to integrate from {start:.3e} to {stop:.3e} s")
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def pin_offset(wave, threshold, reference_edge):
    """fb's rising edge at the pin minus ref's, for the ref edge nearest a moment."""
    reference = measure.crossings(wave["time"], wave["ref"], threshold)
    feedback = measure.crossings(wave["time"], wave["fb"], threshold)
    if reference.size == 0 or feedback.size == 0:
        raise measure.MeasureError("ref or fb has no rising edge")
    ref = reference[np.argmin(np.abs(reference - reference_edge))]
    fb = feedback[np.argmin(np.abs(feedback - ref))]
    if abs(fb - ref) > PERIOD / 4:
        raise measure.MeasureError(f"fb rises {(fb - ref) * 1e9:.2f} ns from ref, not near it")
    return float(fb - ref), float(ref)


def worst(values):
    """Largest magnitude among the values, with its sign."""
    values = list(values)
    if not values:
        raise measure.MeasureError("no values to take the worst of")
    return max(values, key=abs)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"pump.py: {', '.join(missing)} not set; run it through signoff")
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file() or not Path(os.environ["SIGNOFF_NETLIST"]).is_file():
        sys.exit("pump.py: the header or the netlist names no file")
    return {
        "header": str(header),
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "?"),
        "mismatch": bool(re.search(r"(?m)^\.param\s+MC_MM_SWITCH\s*=\s*1\b", header.read_text())),
    }


def code_lines(code):
    return [
        f"vicp0 sicp0 0 {{vdd*{code & 1}}}",
        f"vicp1 sicp1 0 {{vdd*{code >> 1}}}",
        "xdicp0 sicp0 icp0 vdrv 0 drvbuf",
        "xdicp1 sicp1 icp1 vdrv 0 drvbuf",
    ]


def varactor_lines(capacitance):
    side = math.sqrt(capacitance / UNIT_MIM_F_PER_UM2)
    return [
        "* varactor gates on vtune, as measured on the bank alone",
        f"xvar vtune 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}",
    ]


def lock_deck(corner, name, code, vtune, clock_delay, cycles, varactor_f, step=STEP):
    """Detector, pump and filter with ref and fb at a fixed offset, fb from the divider's last cell."""
    if not clock_delay > 0:
        raise measure.MeasureError(f"{name}: a clock delay of {clock_delay * 1e12:.0f} ps falls before the run")
    stop = FIRST_EDGE + (cycles - 0.5) * PERIOD + 0.2e-9
    lines = [
        f"Detector, pump and filter at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".param vdd={corner['vdd']:g}",
        "",
        DRIVERS,
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "",
        "* bias block, its other outputs into diode loads",
        "xbias en ib_osc ib_amp ib_div ib_buf iref_cp vt_hold vdd 0 bias",
        *[f"xl{pin} {pin} {pin} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"
          for pin in ("ib_osc", "ib_amp", "ib_div", "ib_buf")],
        "",
        "* reference through 50 ohm",
        f"vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})",
        "rref ref_src ref 50",
        "",
        "* feedback from the divider's last cell, clocked like the third cell drives it",
        f"vclk clk_src 0 pulse({{vdd}} 0 {clock_delay:.6e} 50p 50p {PERIOD / 4 - 50e-12:.6e} {PERIOD / 2:.6e})",
        "xclkn clk clk_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "xclkp clk clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xfbdiv clk fb fb_b vdd 0 tspc_div2",
        "",
        "* pump controls",
        "ven sen 0 {vdd}",
        "vlow slow 0 0",
        "xden sen en vdrv 0 drvbuf",
        "xdhold slow hold vdrv 0 drvbuf",
        "xdcal slow cal vdrv 0 drvbuf",
        *code_lines(code),
        "",
        "* detector, pump and filter as in the top, the pump current read at its pin, vt_hold from the bias block",
        "xpfd ref fb up upb dn dnb in_window vdd 0 pfd",
        "xcp up upb dn dnb hold icp0 icp1 iref_cp vtpump vt_hold vt_low vt_high en vdd 0 cp",
        "vpump vtpump vtune 0",
        "xlpf vtune vt_hold cal vdd 0 lpf",
        "xwinload in_window win_n vdrv 0 drvinv",
        *varactor_lines(varactor_f),
        "",
        "* wire estimates as in the top",
        "cw_fb fb 0 10f",
        "cw_ref ref 0 10f",
        "cw_vtune vtune 0 5f",
        "cw_up up 0 2f",
        "cw_dn dn 0 2f",
        "cw_upb upb 0 2f",
        "cw_dnb dnb 0 2f",
        "",
        "* start the divider so that fb rises on the first clock edge",
        f".ic v(vtune)={vtune} v(xlpf.zero)={vtune} v(xfbdiv.state)={corner['vdd']:g}",
        "",
        ".control",
        "set num_threads=1",
        "save v(ref) v(fb) i(vpump) v(vtune) v(vt_hold)",
        f"tran {step:.0e} {stop:.6e} 0 {step:.0e}",
        f"wrdata {name}.txt v(ref) v(fb) i(vpump) v(vtune) v(vt_hold)",
        "rusage time",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# oscillator gain and vtune load

def static_gain(low, high):
    """Kvco, lock vtune and the tank's frequency, swing and common level there, from static points below and above."""
    names = ("hertz", "vtune", "amplitude", "common")
    try:
        below, above = (np.array([float(point[name]) for name in names]) for point in (low, high))
    except (KeyError, TypeError, ValueError):
        raise measure.MeasureError(f"a static point lacks one of {', '.join(names)}") from None
    if not (np.all(np.isfinite(below)) and np.all(np.isfinite(above))):
        raise measure.MeasureError("a static point holds a value that is not finite")
    if min(below[0], above[0], below[2], above[2]) <= 0:
        raise measure.MeasureError("a static point has no frequency or no swing")
    span = above[1] - below[1]
    if span < KVCO_SPAN_V / 2:
        raise measure.MeasureError(f"vtune rises only {span * 1e3:.1f} mV from the lower static point to the upper")
    middle = (below + above) / 2
    return {"kvco": float((above[0] - below[0]) / span), "vtune": float(middle[1]), "frequency": float(middle[0]),
            "amplitude": float(middle[2]), "common": float(middle[3])}


def oscillator_gain(corner):
    """Kvco from two static points of the loaded tank beside vt_hold, and the bank's vtune load between them."""
    names = ("static_below", "static_above")
    aside = (-KVCO_SPAN_V / 2, KVCO_SPAN_V / 2)
    with ThreadPoolExecutor(workers(2)) as pool:
        low, high = pool.map(lambda name, above: tank.static_point(corner, BAND, corner["bias"], name,
                                                                   above_hold=above), names, aside)
    found = static_gain(low, high)
    print(f"  oscillator: {low['hertz'] / 1e9:.4f} GHz at {low['vtune']:.3f} V, {high['hertz'] / 1e9:.4f} GHz at "
          f"{high['vtune']:.3f} V, Kvco {found['kvco'] / 1e6:.1f} MHz/V, vt_hold {low['vt_hold']:.3f} V", flush=True)

    # the bank alone, swung as between the two points
    swing = {"common": found["common"], "amplitude": found["amplitude"], "hertz": found["frequency"],
             "vt_hold": low["vt_hold"]}
    found["varactor"] = blocks.load_capacitance(corner, BAND, found["vtune"], swing)
    print(f"  varactor load: {found['varactor'] * 1e15:.1f} fF at vtune {found['vtune']:.3f} V, swing "
          f"{found['amplitude']:.3f} V at {found['frequency'] / 1e9:.4f} GHz", flush=True)
    return found


# offsets in lock

def lock_run(corner, name, code, vtune, clock_delay, cycles, varactor, step=STEP):
    """One run at a fixed offset: the offset at the pins, the net charge over the last whole cycle, and the
    clock delay that would put fb's edge on ref's."""
    run(corner, name, lock_deck(corner, name, code, vtune, clock_delay, cycles, varactor, step))
    wave = measure.read_wrdata(corner["folder"] / f"{name}.txt", ["ref", "fb", "ipump", "vtune", "vt_hold"])
    last_edge = FIRST_EDGE + (cycles - 1) * PERIOD
    offset, edge = pin_offset(wave, corner["vdd"] / 2, last_edge)
    charge = net_charge(wave["time"], wave["ipump"], last_edge - PERIOD / 2, last_edge + PERIOD / 2)
    return {"offset": offset, "charge": charge, "edge": edge, "wave": wave, "base": clock_delay - offset}


def following_offset(offset, charge, gain, spread=PAIR_SPREAD):
    """Offset for a pair's second run: the zero-charge estimate from the first, kept spread from it for the gain."""
    if not (gain > 0 and math.isfinite(offset) and math.isfinite(charge)):
        raise measure.MeasureError(f"no estimate from offset {offset!r}, charge {charge!r} and gain {gain!r}")
    estimate = offset - charge / gain
    if abs(estimate - offset) < spread:
        return offset - spread if estimate < offset else offset + spread
    return estimate


def pair_offset(corner, code, vtune, varactor, base, guess, gain_guess, tag, step=STEP):
    """Zero-charge offset and gain at one vtune: a run just after the guess, then one at its estimate."""
    first = lock_run(corner, f"lock_{tag}_a", code, vtune, base + guess + PAIR_LEAD, OFFSET_CYCLES, varactor, step)
    target = following_offset(first["offset"], first["charge"], gain_guess)
    following = lock_run(corner, f"lock_{tag}_b", code, vtune, first["base"] + target, OFFSET_CYCLES, varactor, step)
    offset, gain = zero_charge_offset((first["offset"], first["charge"]),
                                      (following["offset"], following["charge"]))
    return {"offset": offset, "gain": gain, "base": following["base"]}


def single_offset(corner, code, vtune, varactor, base, guess, gain, tag, step=STEP):
    """Zero-charge offset from one run placed at the guess, with a known gain."""
    placed = lock_run(corner, f"lock_{tag}_a", code, vtune, base + guess, OFFSET_CYCLES, varactor, step)
    return {"offset": placed["offset"] - placed["charge"] / gain, "gain": gain, "base": placed["base"]}


def ripple_phasor(placed):
    """vtune's component at the reference over the last whole cycles of a lock run."""
    start = placed["edge"] - PERIOD / 2 - (RIPPLE_CYCLES - 1) * PERIOD
    return fundamental_phasor(placed["wave"]["time"], placed["wave"]["vtune"], REFERENCE_HZ, start, RIPPLE_CYCLES)


def lock_point(corner, code, vtune, varactor, base, guess, gain_guess, kvco, tag, step=STEP):
    """Zero-charge offset, gain, ripple and spur in lock, from a run at the guess and one at its estimate.

    The spur moves by 1.4 dB for 2 ps of misplacement, so the ripple is interpolated to zero charge
    between the two runs rather than read from one run placed at an estimate.
    """
    first = lock_run(corner, f"spur_{tag}_a", code, vtune, base + guess, SPUR_CYCLES, varactor, step)
    target = following_offset(first["offset"], first["charge"], gain_guess, LOCK_SPREAD)
    following = lock_run(corner, f"spur_{tag}_b", code, vtune, first["base"] + target, SPUR_CYCLES, varactor, step)
    offset, gain = zero_charge_offset((first["offset"], first["charge"]),
                                      (following["offset"], following["charge"]))
    points = [(first["charge"], ripple_phasor(first)), (following["charge"], ripple_phasor(following))]
    ripple = abs(zero_charge_ripple(*points))
    print(f"  spur_{tag}: zero charge at {offset * 1e12:.2f} ps, {ripple * 1e6:.1f} uV of ripple, "
          f"{spur_dbc(kvco, ripple):.2f} dBc", flush=True)
    return {"offset": offset, "gain": gain, "base": following["base"], "ripple": ripple,
            "spur": spur_dbc(kvco, ripple), "per_charge": charge_ripple(*points)}


# the pump at the low limit

def low_end_figures(printed, codes=CODES, in_use=ICP_CODE):
    """vt_hold, vt_low, and each code's up and down currents and mismatch there, from the low-end deck's log."""
    names = ["vt_hold", "vt_low"] + [f"i_{side}_low_{code}" for code in codes for side in ("up", "down")]
    found = pump_fit.read_figures(printed, names)
    if not 0 < found["vt_low"] < found["vt_hold"]:
        raise measure.MeasureError(f"vt_low {found['vt_low']:.3f} V does not lie between 0 and vt_hold "
                                   f"{found['vt_hold']:.3f} V")
    figures = {"vt_hold_v": found["vt_hold"], "vt_low_v": found["vt_low"],
               "vt_low_step_v": found["vt_hold"] - found["vt_low"]}
    mismatch = {}
    for code in codes:
        up, down = found[f"i_up_low_{code}"], found[f"i_down_low_{code}"]
        if not (0 < up < 1e-3 and 0 < down < 1e-3):
            raise measure.MeasureError(f"code {code} at vt_low: up {up!r} A and down {down!r} A out of range")
        mismatch[code] = pump_fit.mismatch_pct(up, down)
        suffix = "" if code == in_use else f"_code{code >> 1}{code & 1}"
        figures[f"iup_ua_vt_low{suffix}"] = up * 1e6
        figures[f"idn_ua_vt_low{suffix}"] = down * 1e6
        figures[f"mismatch_pct_vt_low{suffix}"] = mismatch[code]
    signed = worst(mismatch.values())
    figures["mismatch_pct_vt_low_worst_code"] = abs(signed)
    figures["mismatch_pct_vt_low_worst_code_signed"] = signed
    return figures


def low_end(corner):
    """The pump's currents and mismatch at every code with vtune at its measured vt_low."""
    printed = run(corner, "low_end", pump_fit.low_end_deck(corner, CODES))
    figures = low_end_figures(printed)
    print(f"  low end: vt_low {figures['vt_low_v']:.3f} V, {figures['vt_low_step_v']:.3f} V below vt_hold, code "
          f"{ICP_CODE} up {figures['iup_ua_vt_low']:.1f} uA, down {figures['idn_ua_vt_low']:.1f} uA, "
          f"mismatch {figures['mismatch_pct_vt_low']:+.2f}%", flush=True)
    return figures


def figure_tag(vtune):
    return f"vt{vtune:.2f}".replace(".", "v")


def main():
    corner = environment()
    mode = "mismatch sample" if corner["mismatch"] else "corner"
    print(f"pump bench at {corner['corner']}, {corner['vdd']} V, {mode}, code {ICP_CODE}", flush=True)
    started = time.time()
    figures = {"icp_code": ICP_CODE}
    try:
        if corner["mismatch"]:
            # The mismatch samples judge the static phase error alone, which hardly moves with the vtune
            # load, so they skip the oscillator and take the load that it gives at tt.
            varactor = TYPICAL_VARACTOR_F
            oscillator = None
        else:
            print("progress: bias trim on the loaded tank", flush=True)
            trim = tank.trim(corner)
            corner["bias"] = trim["code"]
            how = "the bracket" if trim["bracketed"] else "the full search"
            print(f"  trim: code {trim['code']} in use, {trim['lowest']} the lowest with amp_ok, by {how}", flush=True)
            figures.update({"bias_code": trim["code"], "trim_bracketed": int(trim["bracketed"])})
            print("progress: oscillator gain and vtune load", flush=True)
            oscillator = oscillator_gain(corner)
            varactor = oscillator["varactor"]
            figures.update({"kvco_mhz_per_v": oscillator["kvco"] / 1e6, "vtune_load_ff": varactor * 1e15,
                            "kvco_vtune_v": oscillator["vtune"], "kvco_frequency_ghz": oscillator["frequency"] / 1e9})

        # static offset at the code in use
        print(f"progress: zero-charge offsets at vtune {', '.join(f'{vtune:g}' for vtune in VTUNES)} V, "
              f"code {ICP_CODE}", flush=True)
        # The low-end deck runs beside the middle pair, whose two runs follow one another, where two runs fit.
        middle = VTUNES[1]
        beside = not corner["mismatch"] and workers(2) > 1
        with ThreadPoolExecutor(1) as pool:
            if beside:
                print("progress: the pump at vt_low, beside the middle pair", flush=True)
            lowest = pool.submit(low_end, corner) if beside else None
            found = {middle: pair_offset(corner, ICP_CODE, middle, varactor, FIRST_EDGE - FEEDBACK_DELAY, 0.0,
                                         NOMINAL_CURRENT[ICP_CODE], f"c{ICP_CODE}_{figure_tag(middle)}")}
        if not corner["mismatch"]:
            if not beside:
                print("progress: the pump at vt_low", flush=True)
            figures.update(lowest.result() if beside else low_end(corner))

        # The other vtunes start from the middle one's clock delay and gain, which lie nearer than the
        # nominal current: at ss_hot the gain is half of it and the clock delay 45 ps longer than at tt.
        outer = (VTUNES[0], VTUNES[-1])
        start, gain = found[middle]["base"], found[middle]["gain"]
        with ThreadPoolExecutor(workers(len(outer))) as pool:
            pairs = pool.map(lambda vtune: pair_offset(corner, ICP_CODE, vtune, varactor, start, 0.0, gain,
                                                       f"c{ICP_CODE}_{figure_tag(vtune)}"), outer)
            found.update(zip(outer, pairs))
        for vtune in VTUNES:
            figures[f"phase_offset_ps_{figure_tag(vtune)}"] = found[vtune]["offset"] * 1e12
            figures[f"pump_gain_ua_{figure_tag(vtune)}"] = found[vtune]["gain"] * 1e6

        if not corner["mismatch"]:
            lock = oscillator["vtune"]
            points, ends = lock_figures(corner, varactor, oscillator["kvco"], lock, found)
            figures[f"phase_offset_ps_{figure_tag(lock)}"] = points[ICP_CODE]["offset"] * 1e12
            figures[f"pump_gain_ua_{figure_tag(lock)}"] = points[ICP_CODE]["gain"] * 1e6
        signed = worst(found[vtune]["offset"] for vtune in VTUNES)
        figures["phase_offset_ps"] = abs(signed) * 1e12
        figures["phase_offset_ps_signed"] = signed * 1e12

        if not corner["mismatch"]:
            figures["ripple_uv"] = points[ICP_CODE]["ripple"] * 1e6
            figures["spur_dbc"] = points[ICP_CODE]["spur"]
            per_code = {ICP_CODE: signed}
            for code in CODES:
                if code != ICP_CODE:
                    per_code[code] = worst([ends[code, VTUNES[0]], points[code]["offset"], ends[code, VTUNES[-1]]])
                    figures[f"phase_offset_ps_code{code >> 1}{code & 1}"] = per_code[code] * 1e12
                    figures[f"spur_dbc_code{code >> 1}{code & 1}"] = points[code]["spur"]
            code_worst = worst(per_code.values())
            figures["phase_offset_ps_worst_code"] = abs(code_worst) * 1e12
            figures["phase_offset_ps_worst_code_signed"] = code_worst * 1e12
            figures["spur_dbc_worst_code"] = max(point["spur"] for point in points.values())
    except measure.MeasureError as error:
        finish(figures, started)
        sys.exit(f"pump.py: {error}")
    finish(figures, started)


def lock_figures(corner, varactor, kvco, lock, found):
    """Every code at the lock point, and the other codes at vtune 0.4 and 1.4 V.

    The code in use takes two runs at the lock point, starting from its offset interpolated between its
    vtunes. The other codes take one run a point at the coarser step, placed at the code in use's offset
    there, with its gain scaled by the current.
    """
    nearest = min(VTUNES, key=lambda vtune: abs(vtune - lock))
    guess = float(np.interp(lock, VTUNES, [found[vtune]["offset"] for vtune in VTUNES]))
    others = [code for code in CODES if code != ICP_CODE]
    outer = (VTUNES[0], VTUNES[-1])
    ends = [(code, vtune) for code in others for vtune in outer]

    def scaled(code, vtune):
        return found[vtune]["gain"] * NOMINAL_CURRENT[code] / NOMINAL_CURRENT[ICP_CODE]

    def at_end(code, vtune):
        print(f"progress: zero-charge offset at vtune {vtune:.3f} V, code {code}", flush=True)
        return single_offset(corner, code, vtune, varactor, found[vtune]["base"], found[vtune]["offset"],
                             scaled(code, vtune), f"c{code}_{figure_tag(vtune)}", COARSE_STEP)["offset"]

    # The other codes' ripple is taken to zero charge along the code in use's change of ripple with
    # charge, which is the filter's, within 1.2 dB of their own two-run figure at the three corners.
    def at_lock(code, in_use):
        print(f"progress: lock at vtune {lock:.3f} V, code {code}", flush=True)
        placed = lock_run(corner, f"spur_c{code}", code, lock, in_use["base"] + in_use["offset"], SPUR_CYCLES,
                          varactor, COARSE_STEP)
        ripple = abs(ripple_phasor(placed) - in_use["per_charge"] * placed["charge"])
        print(f"  spur_c{code}: {placed['charge'] * 1e15:.3f} fC at {placed['offset'] * 1e12:.2f} ps, "
              f"{ripple * 1e6:.1f} uV of ripple at zero charge, {spur_dbc(kvco, ripple):.2f} dBc", flush=True)
        return {"offset": placed["offset"] - placed["charge"] / scaled(code, nearest), "ripple": ripple,
                "spur": spur_dbc(kvco, ripple)}

    with ThreadPoolExecutor(workers(2)) as pool:
        print(f"progress: lock at vtune {lock:.3f} V, code {ICP_CODE}", flush=True)
        in_use = pool.submit(lock_point, corner, ICP_CODE, lock, varactor, found[nearest]["base"], guess,
                             found[nearest]["gain"], kvco, f"c{ICP_CODE}")
        offsets = dict(zip(ends, pool.map(lambda end: at_end(*end), ends)))
        points = {ICP_CODE: in_use.result()}
        points.update(zip(others, pool.map(lambda code: at_lock(code, points[ICP_CODE]), others)))
    return points, offsets


def finish(figures, started):
    figures["bench_minutes"] = (time.time() - started) / 60
    figures["cpu_minutes"] = cpu_minutes()
    print_figures(figures)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    main()
