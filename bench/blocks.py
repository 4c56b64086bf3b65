#!/usr/bin/env python3
"""Reuna loop bench"""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import pll_measure as measure

ROOT = Path(__file__).resolve().parents[1]
TARGET_HZ = 5.0e9
DIVIDE = 32
REFERENCE_HZ = 156.25e6
PERIOD = 1 / REFERENCE_HZ
PHASE_STEP = 300e-12
LOOP_STOP = 0.8e-6
TIME_STEP = 4e-12
SETTLING_STEP = 10e-12
SETTLE = 10e-9
PROBE_STOP = 25e-9
EDGE_RUN_STOP = 40e-9
FIRST_EDGE_AFTER = 15e-9
TRANSISTOR_CYCLES = 10
LAST_CYCLES = 32
BAND_START = 8
BAND_STEP = 0.012
# Kvco near vt_hold measures about 300 MHz/V, so the pump runs at 100 uA to keep Icp*Kvco where the filter was sized.
ICP_CODE = 0
# trimmed oscillator bias codes that the oscillator bench finds at each corner
BIAS_CODES = {"tt": 18, "ss_hot": 31, "ff_cold": 10}
BIAS_CODE = 24
VARACTOR_LOAD = 80e-15
ERROR_PATTERN = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                           r"interrupted due to error|no such vector|could not find")


def environment():
    """The corner that the sign-off tool hands over, refused where any part is missing."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"blocks.py: {', '.join(missing)} not set; run it through signoff")
    for name in names[:2]:
        if not Path(os.environ[name]).is_file():
            sys.exit(f"blocks.py: {name} names no file: {os.environ[name]}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "?"),
    }


def code_lines(corner, band):
    """Every code pin tied to a rail through 1 kohm."""
    bias = BIAS_CODES.get(corner["corner"], BIAS_CODE)
    codes = [(f"band{bit}", (band >> bit) & 1) for bit in range(4)]
    codes += [(f"b{bit}", (bias >> bit) & 1) for bit in range(5)]
    codes += [(f"icp{bit}", (ICP_CODE >> bit) & 1) for bit in range(2)]
    codes += [("cal", 0), ("en", 1)]
    return [f"r{pin} {pin} {'vcode' if bit else '0'} 1k" for pin, bit in codes]


def sources(corner, reference_delay, hold_until):
    vdd = corner["vdd"]
    return [
        "* supplies",
        f"vdd vdd 0 {vdd:g}",
        f"vcode vcode 0 {vdd:g}",
        "",
        "* reference through 50 ohm",
        f"vref ref_src 0 pulse(0 {vdd:g} {reference_delay:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})",
        "rref ref_src ref_in 50",
        "",
        "* pump held until the loop closes",
        f"vhold hold_src 0 pwl(0 {vdd:g} {hold_until:.6e} {vdd:g} {hold_until + 100e-12:.6e} 0)",
        "rhold hold_src hold 1k",
    ]


def control(name, stop, step, saves):
    return [
        "",
        ".control",
        "set num_threads=1",
        "* a tighter truncation bound: some reference edges stalled the time step at 5e-24 s without it",
        "option trtol=1",
        f"save {' '.join(saves)}",
        f"tran {step:.0e} {stop:.6e} 0 {step:.0e}",
        f"wrdata {name}.txt {' '.join(saves)}",
        "rusage time",
        "quit",
        ".endc",
        ".end",
    ]


def top_deck(corner, name, band, vtune, stop, hold_until, reference_delay, saves):
    """One transient of the whole analog top on transistors, with every code preset and vtune started at a value."""
    lines = [
        f"Reuna {name} at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT}/spice/div16.sp",
        f".include {ROOT}/spice/reuna.sp",
        f".include {ROOT}/bench/ser_load.sp",
        "",
        *sources(corner, reference_delay, hold_until),
        f"vser vdd_ser 0 {corner['vdd']:g}",
        "",
        "* codes through 1 kohm",
        *code_lines(corner, band),
        "",
        "* analog top and the serializer clock input",
        "xdut ref_in clk_p clk_n clk_logic fb amp_ok in_window vt_low vt_high",
        "+ band0 band1 band2 band3 b0 b1 b2 b3 b4 icp0 icp1 cal hold en vdd 0 reuna",
        "xload clk_p clk_n vdd_ser 0 ser_load",
        "",
        "* preset vtune and a start-up kick on the primary",
        f".ic v(xdut.vtune)={vtune:.5f} v(xdut.xlpf.zero)={vtune:.5f} v(xdut.da)=0.26 v(xdut.db)=0.24",
    ]
    return "\n".join(lines + control(name, stop, TIME_STEP, saves)) + "\n"


def settling_deck(corner, fit, vtune, first_feedback, reference_delay, hold_until):
    """The loop with the oscillator and dividers as a fitted phase model, every other loop block on transistors."""
    vdd = corner["vdd"]
    quadratic, linear, constant = fit
    frequency = f"({quadratic:.6e}*v(vtune)*v(vtune)+{linear:.6e}*v(vtune)+{constant:.6e})"
    lines = [
        f"Reuna settling run at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        "",
        *sources(corner, reference_delay, hold_until),
        "",
        "* codes through 1 kohm",
        *[line for line in code_lines(corner, 0) if line.split()[1] in ("icp0", "icp1", "cal", "en")],
        "",
        "* bias, detector, pump and filter on transistors",
        "xbias en ib_osc ib_amp ib_div ib_buf iref_cp vt_hold vdd 0 bias",
        "xpfd ref_in fb up upb dn dnb in_window vdd 0 pfd",
        "xcp up upb dn dnb hold icp0 icp1 iref_cp vtune vt_low vt_high en vdd 0 cp",
        "xlpf vtune vt_hold cal vdd 0 lpf",
        "",
        "* unused bias outputs into diode loads",
        *[f"xl{pin} {pin} {pin} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"
          for pin in ("ib_osc", "ib_amp", "ib_div", "ib_buf")],
        "",
        "* varactor gates on vtune",
        f"xvar vtune 0 sky130_fd_pr__cap_mim_m3_1 w={(VARACTOR_LOAD / 2e-15) ** 0.5:.2f} l={(VARACTOR_LOAD / 2e-15) ** 0.5:.2f}",
        "",
        "* wire estimates as in the top",
        "cw_fb fb 0 10f",
        "cw_ref ref_in 0 10f",
        "cw_vtune vtune 0 5f",
        "",
        "* oscillator and divider: excess phase in divided cycles, fitted at this corner",
        f"bphase 0 phi i={{({frequency}-{TARGET_HZ:.6e})/{DIVIDE}}}",
        "cphase phi 0 1",
        "rphase phi 0 1e12",
        f"bfb fb_src 0 v={{{vdd / 2:g}*(1+tanh(20*sin(2*pi*({REFERENCE_HZ:.6e}*(time-{first_feedback:.6e})+v(phi)))))}}",
        "rfb fb_src fb 300",
        "",
        f".ic v(vtune)={vtune:.5f} v(xlpf.zero)={vtune:.5f} v(phi)=0",
    ]
    saves = ["v(ref_in)", "v(fb)", "v(vtune)"]
    return "\n".join(lines + control("settling", LOOP_STOP, SETTLING_STEP, saves)) + "\n"


def simulate(corner, name, text, names):
    """Run one deck in the corner's folder and read its waveforms; a run with any ngspice error fails."""
    folder = corner["folder"]
    (folder / f"{name}.sp").write_text(text)
    print(f"  {name}: ngspice started", flush=True)
    started = time.time()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    elapsed = time.time() - started
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or ERROR_PATTERN.search(text):
        found = ERROR_PATTERN.search(text)
        raise measure.MeasureError(f"{name}: ngspice failed ({found[0].strip() if found else 'exit ' + str(result.returncode)}); "
                                   f"see {folder / (name + '.log')}")
    print(f"  {name}: done in {elapsed / 60:.1f} min", flush=True)
    columns = measure.read_wrdata(folder / f"{name}.txt", names)
    columns["seconds"] = elapsed
    return columns


def probe(corner, band, vtune, stop=PROBE_STOP, name=None, known={}):
    """Frequency of the tank and the feedback edges with the pump held and vtune parked."""
    name = name or f"probe_b{band}_v{vtune:.3f}"
    if name in known:
        return known[name]
    saves = ["v(xdut.s1)", "v(xdut.s2)", "v(fb)", "v(xdut.vt_hold)"]
    text = top_deck(corner, name, band, vtune, stop, stop + 1e-9, 0.0, saves)
    wave = simulate(corner, name, text, ["s1", "s2", "fb", "vt_hold"])
    hertz = measure.frequency(wave["time"], wave["s1"] - wave["s2"], 0.0, SETTLE)
    edges = measure.crossings(wave["time"], wave["fb"], corner["vdd"] / 2)
    print(f"  {name}: {hertz / 1e9:.4f} GHz, vt_hold {wave['vt_hold'][-1]:.3f} V", flush=True)
    known[name] = hertz, edges, float(wave["vt_hold"][-1])
    return known[name]


def choose_band(corner):
    """Band whose frequency at vt_hold lies nearest the target, stepping from the middle code."""
    hertz, _, vt_hold = probe(corner, BAND_START, 0.8)
    tried = {}
    band = BAND_START
    for _ in range(6):
        # higher codes add capacitance, so the frequency falls as the code rises
        move = round((hertz - TARGET_HZ) / (TARGET_HZ * BAND_STEP))
        following = min(15, max(0, band + move))
        if following in tried or following == band and band in tried:
            break
        band = following
        hertz, _, vt_hold = probe(corner, band, vt_hold)
        tried[band] = hertz
    best = min(tried, key=lambda code: abs(tried[code] - TARGET_HZ))
    return best, vt_hold


def preset(corner):
    """Band and vtune that give the target frequency at this corner, and the band's tuning curve."""
    band, vt_hold = choose_band(corner)
    points = [max(0.4, vt_hold - 0.25), vt_hold, min(1.4, vt_hold + 0.25)]
    with ThreadPoolExecutor(3) as pool:
        found = list(pool.map(lambda vtune: probe(corner, band, vtune)[0], points))
    vtune, slope = measure.solve_linear(list(zip(points, found)), TARGET_HZ)
    if not 0.3 < vtune < 1.5:
        raise measure.MeasureError(f"band {band} reaches {TARGET_HZ / 1e9} GHz only at vtune {vtune:.2f} V")
    fit = np.polyfit(points, found, 2)
    print(f"  preset: band {band}, vtune {vtune:.4f} V, Kvco {slope / 1e6:.1f} MHz/V, vt_hold {vt_hold:.3f} V", flush=True)
    return {"band": band, "vtune": vtune, "slope": slope, "vt_hold": vt_hold, "fit": fit}


def align(corner, start):
    """Reference timing that leads the open-loop feedback edges by the phase step."""
    _, edges, _ = probe(corner, start["band"], start["vtune"], EDGE_RUN_STOP, "edges")
    edges = edges[edges > FIRST_EDGE_AFTER]
    if edges.size < 1:
        raise measure.MeasureError("the feedback divider gave no edge with the loop open")
    first_reference = edges[0] - PHASE_STEP
    return first_reference, first_reference % PERIOD, first_reference - PERIOD / 2


def transistor_run(corner, start, cycles, name):
    """The whole loop on transistors from the preset, for a number of reference cycles after the step."""
    first_reference, delay, release = align(corner, start)
    stop = first_reference + (cycles + 0.5) * PERIOD
    saves = ["v(ref_in)", "v(fb)", "v(xdut.vtune)", "i(vdd)", "v(xdut.s1)", "v(xdut.s2)"]
    text = top_deck(corner, name, start["band"], start["vtune"], stop, release, delay, saves)
    wave = simulate(corner, name, text, ["ref", "fb", "vtune", "idd", "s1", "s2"])
    reference, errors = measure.lock_errors(wave, corner["vdd"] / 2, first_reference - 1e-12)
    return wave, reference, errors


def vtune_at(wave, moments):
    return np.interp(moments, wave["time"], wave["vtune"])


def run_two(corner):
    """The settling run on the fitted oscillator model, and ten reference cycles on transistors alone."""
    start = preset(corner)

    # ten cycles on transistors: the divider's count and the sign of the correction
    wave, reference, errors = transistor_run(corner, start, TRANSISTOR_CYCLES, "transistors")
    if errors.size < TRANSISTOR_CYCLES:
        raise measure.MeasureError(f"the transistor run paired {errors.size} edges, {TRANSISTOR_CYCLES} needed")
    feedback = reference[:TRANSISTOR_CYCLES] + errors[:TRANSISTOR_CYCLES]
    counts = measure.cycles_between(wave["time"], wave["s1"] - wave["s2"], feedback)
    rise = vtune_at(wave, reference[TRANSISTOR_CYCLES - 1]) - vtune_at(wave, reference[0])
    power = measure.mean_power(wave["time"], wave["idd"], corner["vdd"], reference[0])

    # settling from the same step on the fitted model
    first_feedback = 20e-9
    first_reference = first_feedback - PHASE_STEP
    text = settling_deck(corner, start["fit"], start["vtune"], first_feedback, first_reference % PERIOD,
                         first_reference - PERIOD / 2)
    settling = simulate(corner, "settling", text, ["ref", "fb", "vtune"])
    model_reference, model_errors = measure.lock_errors(settling, corner["vdd"] / 2, first_reference - 1e-12)
    worst = measure.worst_of_last(model_errors, LAST_CYCLES)
    gap = np.max(np.abs(errors[:TRANSISTOR_CYCLES] - model_errors[:TRANSISTOR_CYCLES]))
    write_errors(corner["folder"] / "phase_error.txt", model_reference, model_errors, settling)
    write_errors(corner["folder"] / "phase_error_transistors.txt", reference, errors, wave)

    figures = {
        "band": start["band"],
        "vtune_preset_v": start["vtune"],
        "kvco_mhz_per_v": start["slope"] / 1e6,
        "divide_min": int(counts.min()),
        "divide_max": int(counts.max()),
        "transistor_first_error_ps": errors[0] * 1e12,
        "transistor_last_error_ps": errors[TRANSISTOR_CYCLES - 1] * 1e12,
        "transistor_vtune_rise_mv": rise * 1e3,
        "model_gap_ps": gap * 1e12,
        "power_mw": power * 1e3,
        "settling_first_error_ps": model_errors[0] * 1e12,
        "transistor_minutes": wave["seconds"] / 60,
        "settling_minutes": settling["seconds"] / 60,
    }

    # the settling figure stands for the loop only where the transistors count right and correct the right way
    problems = []
    if counts.min() != DIVIDE or counts.max() != DIVIDE:
        problems.append(f"the divider counted {counts.min()} to {counts.max()} oscillator cycles, not {DIVIDE}")
    if not abs(errors[TRANSISTOR_CYCLES - 1]) < abs(errors[0]) or rise <= 0:
        problems.append(f"the transistors did not correct the step (error {errors[0] * 1e12:.0f} to "
                        f"{errors[TRANSISTOR_CYCLES - 1] * 1e12:.0f} ps, vtune {rise * 1e3:+.1f} mV)")
    if problems:
        print_figures(figures)
        raise measure.MeasureError("; ".join(problems))
    figures["phase_error_ps"] = abs(worst) * 1e12
    return figures


def run_full(corner):
    """The whole loop on transistors for the full settling time."""
    start = preset(corner)
    cycles = int((LOOP_STOP - EDGE_RUN_STOP) / PERIOD)
    wave, reference, errors = transistor_run(corner, start, cycles, "loop")
    write_errors(corner["folder"] / "phase_error.txt", reference, errors, wave)
    return {
        "band": start["band"],
        "vtune_preset_v": start["vtune"],
        "kvco_mhz_per_v": start["slope"] / 1e6,
        "first_error_ps": errors[0] * 1e12,
        "phase_error_ps": abs(measure.worst_of_last(errors, LAST_CYCLES)) * 1e12,
        "power_mw": measure.mean_power(wave["time"], wave["idd"], corner["vdd"], reference[-LAST_CYCLES]) * 1e3,
        "loop_minutes": wave["seconds"] / 60,
    }


def write_errors(path, reference, errors, wave):
    """Edge errors and vtune against time, for the lock plot."""
    lines = ["# time_s error_s vtune_v"]
    for when, error in zip(reference, errors):
        lines.append(f"{when:.6e} {error:.6e} {vtune_at(wave, when):.5f}")
    path.write_text("\n".join(lines) + "\n")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    runs = {"loop": run_two, "loop-full": run_full}
    if len(sys.argv) != 2 or sys.argv[1] not in runs:
        sys.exit(f"usage: blocks.py {'|'.join(runs)}")
    corner = environment()
    print(f"{sys.argv[1]} bench at {corner['corner']}, {corner['vdd']} V", flush=True)
    started = time.time()
    try:
        figures = runs[sys.argv[1]](corner)
    except measure.MeasureError as error:
        sys.exit(f"blocks.py: {error}")
    figures["bench_minutes"] = (time.time() - started) / 60
    print_figures(figures)


if __name__ == "__main__":
    main()
