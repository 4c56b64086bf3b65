#!/usr/bin/env python3
"""Reuna loop bench"""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pll_measure as measure

ROOT = Path(__file__).resolve().parents[1]
TARGET_HZ = 5.0e9
REFERENCE_HZ = 156.25e6
PERIOD = 1 / REFERENCE_HZ
PHASE_STEP = 300e-12
LOOP_STOP = 0.8e-6
TIME_STEP = 4e-12
SETTLE = 10e-9
PROBE_STOP = 25e-9
EDGE_RUN_STOP = 40e-9
LAST_CYCLES = 32
BAND_START = 8
BAND_STEP = 0.012
ICP_CODE = 2
BIAS_CODE = 20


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


def deck(corner, name, band, vtune, stop, hold_until, reference_delay, saves):
    """One transient of the whole analog top, with every code preset and vtune started at a given value."""
    vdd = corner["vdd"]
    codes = [(f"band{bit}", (band >> bit) & 1) for bit in range(4)]
    codes += [(f"b{bit}", (BIAS_CODE >> bit) & 1) for bit in range(5)]
    codes += [(f"icp{bit}", (ICP_CODE >> bit) & 1) for bit in range(2)]
    codes += [("cal", 0), ("en", 1)]
    lines = [
        f"Reuna {name} at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT}/spice/div16.sp",
        f".include {ROOT}/spice/reuna.sp",
        f".include {ROOT}/bench/ser_load.sp",
        "",
        "* supplies",
        f"vdd vdd 0 {vdd:g}",
        f"vser vdd_ser 0 {vdd:g}",
        f"vcode vcode 0 {vdd:g}",
        "",
        "* reference through 50 ohm",
        f"vref ref_src 0 pulse(0 {vdd:g} {reference_delay:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})",
        "rref ref_src ref_in 50",
        "",
        "* codes through 1 kohm",
    ]
    for pin, bit in codes:
        lines.append(f"r{pin} {pin} {'vcode' if bit else '0'} 1k")
    lines += [
        f"vhold hold_src 0 pwl(0 {vdd:g} {hold_until:.6e} {vdd:g} {hold_until + 100e-12:.6e} 0)",
        "rhold hold_src hold 1k",
        "",
        "* analog top and the serializer clock input",
        "xdut ref_in clk_p clk_n clk_logic fb amp_ok in_window vt_low vt_high",
        "+ band0 band1 band2 band3 b0 b1 b2 b3 b4 icp0 icp1 cal hold en vdd 0 reuna",
        "xload clk_p clk_n vdd_ser 0 ser_load",
        "",
        "* preset vtune and a start-up kick",
        f".ic v(xdut.vtune)={vtune:.5f} v(xdut.xlpf.zero)={vtune:.5f} v(xdut.s1)=0.85 v(xdut.s2)=0.65",
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        f"save {' '.join(saves)}",
        f"tran {TIME_STEP:.0e} {stop:.6e} 0 {TIME_STEP:.0e}",
        f"wrdata {name}.txt {' '.join(saves)}",
        "rusage time",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner, name, text, names):
    """Run one deck in the corner's folder and read its waveforms."""
    folder = corner["folder"]
    (folder / f"{name}.sp").write_text(text)
    print(f"  {name}: ngspice started", flush=True)
    begin = time.process_time()
    started = time.time()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    elapsed = time.time() - started
    if result.returncode != 0:
        raise measure.MeasureError(f"{name}: ngspice exited {result.returncode}; see {folder / (name + '.log')}")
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
    text = deck(corner, name, band, vtune, stop, stop + 1e-9, 0.0, saves)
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
    """Band and vtune that give the target frequency at this corner."""
    band, vt_hold = choose_band(corner)
    points = [max(0.4, vt_hold - 0.25), vt_hold, min(1.4, vt_hold + 0.25)]
    with ThreadPoolExecutor(3) as pool:
        found = list(pool.map(lambda vtune: probe(corner, band, vtune)[0], points))
    vtune, slope = measure.solve_linear(list(zip(points, found)), TARGET_HZ)
    if not 0.3 < vtune < 1.5:
        raise measure.MeasureError(f"band {band} reaches {TARGET_HZ / 1e9} GHz only at vtune {vtune:.2f} V")
    return band, vtune, slope, vt_hold


def run_loop(corner):
    """Closed loop from the preset with the reference stepped ahead of the feedback."""
    band, vtune, slope, vt_hold = preset(corner)
    print(f"  preset: band {band}, vtune {vtune:.4f} V, Kvco {slope / 1e6:.1f} MHz/V, vt_hold {vt_hold:.3f} V", flush=True)

    # find where the feedback edges fall with the loop open
    _, edges, _ = probe(corner, band, vtune, EDGE_RUN_STOP, "edges")
    edges = edges[edges > 15e-9]
    if edges.size < 1:
        raise measure.MeasureError("the feedback divider gave no edge with the loop open")
    first_reference = edges[0] - PHASE_STEP
    delay = first_reference % PERIOD
    release = first_reference - PERIOD / 2

    # close the loop
    saves = ["v(ref_in)", "v(fb)", "v(xdut.vtune)", "i(vdd)"]
    text = deck(corner, "loop", band, vtune, LOOP_STOP, release, delay, saves)
    wave = simulate(corner, "loop", text, ["ref", "fb", "vtune", "idd"])
    threshold = corner["vdd"] / 2
    reference = measure.crossings(wave["time"], wave["ref"], threshold)
    feedback = measure.crossings(wave["time"], wave["fb"], threshold)
    errors = measure.edge_errors(reference, feedback, first_reference - 1e-12)
    worst = measure.worst_of_last(errors, LAST_CYCLES)

    # supply power over the last 32 reference cycles
    window = wave["time"] >= wave["time"][-1] - LAST_CYCLES * PERIOD
    current = -wave["idd"][window]
    power = corner["vdd"] * float((current[1:] * (wave["time"][window][1:] - wave["time"][window][:-1])).sum()
                                   / (wave["time"][window][-1] - wave["time"][window][0]))
    write_errors(corner["folder"] / "phase_error.txt", reference, errors, wave)
    return {
        "band": band,
        "vtune_preset_v": vtune,
        "kvco_mhz_per_v": slope / 1e6,
        "first_error_ps": errors[0] * 1e12,
        "phase_error_ps": abs(worst) * 1e12,
        "power_mw": power * 1e3,
        "vtune_final_v": float(wave["vtune"][-1]),
        "loop_minutes": wave["seconds"] / 60,
    }


def write_errors(path, reference, errors, wave):
    """Edge errors and vtune against time, for the lock plot."""
    lines = ["# time_s error_s vtune_v"]
    for when, error in zip(reference, errors):
        index = min(len(wave["time"]) - 1, int(wave["time"].searchsorted(when)))
        lines.append(f"{when:.6e} {error:.6e} {wave['vtune'][index]:.5f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("loop",):
        sys.exit("usage: blocks.py loop")
    corner = environment()
    print(f"loop bench at {corner['corner']}, {corner['vdd']} V", flush=True)
    started = time.time()
    try:
        figures = run_loop(corner)
    except measure.MeasureError as error:
        sys.exit(f"blocks.py: {error}")
    figures["bench_minutes"] = (time.time() - started) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
