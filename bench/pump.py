#!/usr/bin/env python3
"""Detector, pump and filter in lock"""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import pll_measure as measure  # noqa: E402
from pump_fit import DRIVERS, run  # noqa: E402

BAND = 8
# pump code in use, as the controller sets it for the band
ICP_CODE = 1

REFERENCE_HZ = 156.25e6
PERIOD = 1 / REFERENCE_HZ
VTUNES = (0.4, 0.9, 1.4)
CODES = (0, 1, 2, 3)
NOMINAL_CURRENT = {0: 100e-6, 1: 150e-6, 2: 200e-6, 3: 250e-6}
FIRST_EDGE = 2e-9
OFFSET_CYCLES = 3
SPUR_CYCLES = 6
RIPPLE_CYCLES = 2
STEP = 10e-12
COARSE_STEP = 20e-12
KVCO_STEP_V = 0.1
KVCO_SWITCH = 11e-9
KVCO_STOP = 16e-9
KVCO_WINDOW = 3e-9
OSCILLATOR_STEP = 4e-12
UNIT_MIM_F_PER_UM2 = 2e-15
TYPICAL_VARACTOR_F = 75e-15


def spur_dbc(kvco_hz_per_v, ripple_peak_v, reference_hz=REFERENCE_HZ):
    """Reference spur of narrowband FM: 20 log10(Kvco * Vripple / (2 * f_ref))."""
    kvco, ripple = abs(kvco_hz_per_v), ripple_peak_v
    if not (math.isfinite(kvco) and math.isfinite(ripple)) or kvco == 0 or ripple <= 0 or reference_hz <= 0:
        raise measure.MeasureError(f"no spur from Kvco {kvco_hz_per_v!r} Hz/V and ripple {ripple_peak_v!r} V")
    return 20 * math.log10(kvco * ripple / (2 * reference_hz))


def fundamental(time, value, frequency, start, cycles):
    """Peak amplitude of value's component at frequency over whole cycles from start.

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
    return float(2 * abs(np.mean(sampled * np.exp(-2j * np.pi * frequency * grid))))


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
        "* varactor gates on vtune, as measured in the oscillator run",
        f"xvar vtune 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}",
    ]


def lock_deck(corner, name, code, vtune, clock_delay, cycles, varactor_f, step=STEP):
    """Detector, pump and filter with ref and fb at a fixed offset, fb from the divider's last cell."""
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
        "* detector, pump and filter as in the top, the pump current read at its pin",
        "xpfd ref fb up upb dn dnb in_window vdd 0 pfd",
        "xcp up upb dn dnb hold icp0 icp1 iref_cp vtpump vt_low vt_high en vdd 0 cp",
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
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def oscillator_deck(corner, name):
    """Oscillator with its real loads at band 8 and the trim code, vtune stepped around vt_hold."""
    vdd = corner["vdd"]
    bias = corner["bias"]
    codes = [(f"band{bit}", (BAND >> bit) & 1) for bit in range(4)]
    codes += [(f"b{bit}", (bias >> bit) & 1) for bit in range(5)]
    lines = [
        f"Oscillator gain at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT}/bench/ser_load.sp",
        f".param vdd={vdd:g}",
        "",
        DRIVERS,
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "vcode vcode 0 {vdd}",
        "ven en 0 {vdd}",
        "",
        "* codes through 1 kohm",
        *[f"r{pin} {pin} {'vcode' if bit else '0'} 1k" for pin, bit in codes],
        "",
        "* bias, oscillator, tank and bank as in the top",
        "xbias en ib_osc ib_amp ib_div ib_buf iref_cp vt_hold vdd 0 bias",
        "xlcp iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xcore da db s1 s2 sct b0 b1 b2 b3 b4 en ib_osc vdd 0 osc_core",
        "xxfmr da db s1 s2 sct 0 xfmr",
        "xbank s1 s2 band0 band1 band2 band3 vtune vdd 0 bank",
        "",
        "* real loads on the secondary",
        "vref ref_src 0 pulse(0 {vdd} 1n 50p 50p 3.15n 6.4n)",
        "rref ref_src ref_in 50",
        "xrefdiv ref_in clk_logic clk_logic_b vdd 0 tspc_div2",
        "xamp s1 s2 clk_logic amp_ok en ib_amp vdd 0 ampdet",
        "xdiv2 s1 s2 d2 en ib_div vdd 0 cml_div2",
        "xdiv d2 q1 q1b vdd 0 tspc_div2",
        "xbuf s1 s2 clk_p clk_n en ib_buf vdd 0 cml_buf",
        "xload clk_p clk_n vdd 0 ser_load",
        "cw_s1 s1 0 5f",
        "cw_s2 s2 0 5f",
        "cw_d2 d2 0 5f",
        "cw_vtune vtune 0 5f",
        "",
        "* vtune through a kit resistor, stepped once the oscillator runs",
        "vvt vt_src 0 pwl(0 0.8 1n 0.8)",
        "xrvt vt_src vtune 0 sky130_fd_pr__res_high_po w=1.41 l=4",
        "",
        ".ic v(da)=0.26 v(db)=0.24",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let held = v(vt_hold)",
        f"let low = held - {KVCO_STEP_V / 2}",
        f"let high = held + {KVCO_STEP_V / 2}",
        f"alter @vvt[pwl] = [ 0 $&low {KVCO_SWITCH:.6e} $&low {KVCO_SWITCH + 0.2e-9:.6e} $&high ]",
        "echo \"vt_hold = $&held\"",
        "save v(s1) v(s2) v(vtune) i(vvt)",
        f"tran {OSCILLATOR_STEP:.0e} {KVCO_STOP:.6e} 0 {OSCILLATOR_STEP:.0e}",
        f"wrdata {name}.txt v(s1) v(s2) v(vtune) i(vvt)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def oscillator_gain(corner):
    """Kvco around vt_hold, and the charge the varactors draw per volt on vtune."""
    name = "oscillator"
    run(corner, name, oscillator_deck(corner, name))
    wave = measure.read_wrdata(corner["folder"] / f"{name}.txt", ["s1", "s2", "vtune", "isource"])
    difference = wave["s1"] - wave["s2"]
    windows = [(KVCO_SWITCH - KVCO_WINDOW, KVCO_SWITCH), (KVCO_STOP - KVCO_WINDOW, KVCO_STOP)]
    points = []
    for start, stop in windows:
        inside = (wave["time"] >= start) & (wave["time"] <= stop)
        rises = measure.crossings(wave["time"][inside], difference[inside], 0.0)
        if rises.size < 3:
            raise measure.MeasureError(f"the oscillator gave {rises.size} cycles from {start * 1e9:.1f} ns")
        points.append((float(np.mean(wave["vtune"][inside])), (rises.size - 1) / (rises[-1] - rises[0])))
    (vtune_low, hertz_low), (vtune_high, hertz_high) = points
    if vtune_high - vtune_low < KVCO_STEP_V / 2:
        raise measure.MeasureError(f"vtune moved only {(vtune_high - vtune_low) * 1e3:.1f} mV")
    kvco = (hertz_high - hertz_low) / (vtune_high - vtune_low)

    # The source current is into its positive node, so the charge drawn by vtune is its negative.
    charge = -net_charge(wave["time"], wave["isource"], KVCO_SWITCH - 0.5e-9, KVCO_STOP - KVCO_WINDOW)
    varactor = charge / (vtune_high - vtune_low)
    print(f"  oscillator: {hertz_low / 1e9:.4f} GHz at {vtune_low:.3f} V, {hertz_high / 1e9:.4f} GHz at "
          f"{vtune_high:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V, vtune load {varactor * 1e15:.0f} fF", flush=True)
    if not 0 < varactor < 2e-12:
        raise measure.MeasureError(f"vtune load of {varactor * 1e15:.0f} fF is out of range")
    return {"kvco": kvco, "varactor": varactor, "vtune": (vtune_low + vtune_high) / 2,
            "frequency": (hertz_low + hertz_high) / 2}


def lock_run(corner, name, code, vtune, clock_delay, cycles, varactor, step=STEP):
    """One run at a fixed offset: the offset at the pins and the net charge over the last whole cycle."""
    run(corner, name, lock_deck(corner, name, code, vtune, clock_delay, cycles, varactor, step))
    wave = measure.read_wrdata(corner["folder"] / f"{name}.txt", ["ref", "fb", "ipump", "vtune", "vt_hold"])
    last_edge = FIRST_EDGE + (cycles - 1) * PERIOD
    offset, edge = pin_offset(wave, corner["vdd"] / 2, last_edge)
    charge = net_charge(wave["time"], wave["ipump"], last_edge - PERIOD / 2, last_edge + PERIOD / 2)
    return {"offset": offset, "charge": charge, "edge": edge, "wave": wave}


def static_offset(corner, code, vtune, varactor, guess, gain_guess, tag, second=True, step=STEP):
    """Zero-charge offset at one vtune: a run near the guess, then one at the corrected offset."""
    delay_base = FIRST_EDGE - 0.12e-9
    first = lock_run(corner, f"lock_{tag}_a", code, vtune, delay_base + guess, OFFSET_CYCLES, varactor, step)
    estimate = first["offset"] - first["charge"] / gain_guess
    if not second:
        return {"offset": estimate, "runs": [first], "gain": gain_guess,
                "delay": delay_base + guess + estimate - first["offset"]}
    delay = delay_base + guess + (estimate - first["offset"])
    following = lock_run(corner, f"lock_{tag}_b", code, vtune, delay, OFFSET_CYCLES, varactor)
    offset, gain = zero_charge_offset((first["offset"], first["charge"]),
                                      (following["offset"], following["charge"]))
    return {"offset": offset, "runs": [first, following], "gain": gain, "delay": delay + offset - following["offset"]}


def ripple_spur(corner, code, vtune, varactor, delay, kvco, tag, step=STEP):
    """vtune ripple at the reference frequency in lock, and the spur it gives."""
    spur = lock_run(corner, f"spur_{tag}", code, vtune, delay, SPUR_CYCLES, varactor, step)
    wave = spur["wave"]
    start = spur["edge"] - PERIOD / 2 - (RIPPLE_CYCLES - 1) * PERIOD
    ripple = fundamental(wave["time"], wave["vtune"], REFERENCE_HZ, start, RIPPLE_CYCLES)
    return ripple, spur_dbc(kvco, ripple), spur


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
            import tank

            corner["bias"] = tank.trim(corner)["code"]
            print("progress: oscillator gain", flush=True)
            oscillator = oscillator_gain(corner)
            varactor = oscillator["varactor"]
            figures.update({"kvco_mhz_per_v": oscillator["kvco"] / 1e6, "vtune_load_ff": varactor * 1e15,
                            "kvco_vtune_v": oscillator["vtune"], "kvco_frequency_ghz": oscillator["frequency"] / 1e9})

        # static offset at the code in use
        points = list(VTUNES) if corner["mismatch"] else list(VTUNES) + [oscillator["vtune"]]
        found = {}
        # The lock point takes one run from the gain at 0.9 V, since it only places the spur run.
        for vtune in points:
            print(f"progress: zero-charge offset at vtune {vtune:.3f} V, code {ICP_CODE}", flush=True)
            single = vtune not in VTUNES
            gain = found[VTUNES[1]]["gain"] if single else NOMINAL_CURRENT[ICP_CODE]
            found[vtune] = static_offset(corner, ICP_CODE, vtune, varactor, 0.0, gain,
                                         f"c{ICP_CODE}_{figure_tag(vtune)}", second=not single)
            figures[f"phase_offset_ps_{figure_tag(vtune)}"] = found[vtune]["offset"] * 1e12
            figures[f"pump_gain_ua_{figure_tag(vtune)}"] = found[vtune]["gain"] * 1e6
        signed = worst(found[vtune]["offset"] for vtune in VTUNES)
        figures["phase_offset_ps"] = abs(signed) * 1e12
        figures["phase_offset_ps_signed"] = signed * 1e12

        if not corner["mismatch"]:
            # spur in lock at the oscillator's operating point
            lock = oscillator["vtune"]
            print(f"progress: ripple in lock at vtune {lock:.3f} V", flush=True)
            ripple, spur, _ = ripple_spur(corner, ICP_CODE, lock, varactor, found[lock]["delay"],
                                          oscillator["kvco"], f"c{ICP_CODE}")
            figures["ripple_uv"] = ripple * 1e6
            figures["spur_dbc"] = spur

            # The other codes take one run a point at a coarser step, from the gain of the code in use scaled
            # by the current, and the run at the lock point places their spur runs.
            per_code = {ICP_CODE: signed}
            spurs = {ICP_CODE: spur}
            for code in CODES:
                if code == ICP_CODE:
                    continue
                offsets = []
                for vtune in (VTUNES[0], lock, VTUNES[-1]):
                    print(f"progress: zero-charge offset at vtune {vtune:.3f} V, code {code}", flush=True)
                    nearest = min(found, key=lambda point: abs(point - vtune))
                    gain = found[nearest]["gain"] * NOMINAL_CURRENT[code] / NOMINAL_CURRENT[ICP_CODE]
                    result = static_offset(corner, code, vtune, varactor, found[nearest]["offset"], gain,
                                           f"c{code}_{figure_tag(vtune)}", second=False, step=COARSE_STEP)
                    offsets.append(result["offset"])
                    if vtune == lock:
                        placed = result
                per_code[code] = worst(offsets)
                figures[f"phase_offset_ps_code{code >> 1}{code & 1}"] = per_code[code] * 1e12
                print(f"progress: ripple in lock at vtune {lock:.3f} V, code {code}", flush=True)
                _, spurs[code], _ = ripple_spur(corner, code, lock, varactor, placed["delay"], oscillator["kvco"],
                                                f"c{code}", step=COARSE_STEP)
                figures[f"spur_dbc_code{code >> 1}{code & 1}"] = spurs[code]
            code_worst = worst(per_code.values())
            figures["phase_offset_ps_worst_code"] = abs(code_worst) * 1e12
            figures["phase_offset_ps_worst_code_signed"] = code_worst * 1e12
            figures["spur_dbc_worst_code"] = max(spurs.values())
    except measure.MeasureError as error:
        print_figures(figures)
        sys.exit(f"pump.py: {error}")
    figures["bench_minutes"] = (time.time() - started) / 60
    print_figures(figures)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    main()
