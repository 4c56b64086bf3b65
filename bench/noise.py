#!/usr/bin/env python3
"""Reuna noise bench"""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "model")]
import loop as model  # noqa: E402
from blocks import PUMP_CODE  # noqa: E402
from pll_measure import MeasureError, crossings  # noqa: E402
from spice_run import run_deck  # noqa: E402

TARGET_HZ = 5.0e9
REFERENCE_HZ = 156.25e6
STEP = 2.5e-12
SETTLE = 10e-9
KICKS = 20
RUNS = 2
KICK_CHARGE = 5e-15
KICK_WIDTH = 4e-12
SPACING_PERIODS = 20
RECOVERY = 2.5e-9
GUARD = 50e-12
PHASES = 32
# smallest wire estimate of the top, taken as every divider node's whole load so that the estimate errs high
DIVIDER_NODE_F = 5e-15
DIVIDER_NODES = ["d2", "xdiv16.q1", "xdiv16.q2", "xdiv16.q3", "fb"]
NOISE_SWEEP = "dec 5 1k 100g"
CRYSTAL = {"at_10k_dbc": -140.0, "floor_dbc": -150.0}
ERROR_PATTERN = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                           r"interrupted due to error|no such vector|could not find|no such plot")


class BenchError(Exception):
    pass


def environment():
    """The corner that the sign-off tool hands over, refused where any part is missing."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"noise.py: {', '.join(missing)} not set; run it through signoff")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "?"),
        "temp_c": float(os.environ.get("SIGNOFF_TEMP", "27")),
    }


# netlist reading

def subcircuit(netlist, name):
    """Ports and instance lines of one subcircuit, continuation lines joined."""
    lines, inside, ports = [], False, None
    for raw in Path(netlist).read_text().splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower().startswith(".ends"):
            return ports, lines
        if inside:
            if words[0] == "+" or line.startswith("+"):
                if not lines:
                    raise BenchError(f"{netlist}: {name} starts with a continuation line")
                lines[-1] += " " + line.lstrip("+ ").strip()
            else:
                lines.append(line.strip())
    raise BenchError(f"{netlist}: no subcircuit {name}")


def core_devices(netlist):
    """Kit MOS devices of the oscillator core with a drain or source on a primary node."""
    ports, lines = subcircuit(netlist, "osc_core")
    if ports[:2] != ["da", "db"]:
        raise BenchError(f"osc_core ports start {ports[:2]}, expected da db")
    devices = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x") or len(words) < 6 or "fet" not in words[5]:
            continue
        drain, gate, source, body = words[1:5]
        node = next((pin for pin in (drain, source) if pin in ("da", "db")), None)
        if node is None:
            continue
        devices.append({
            "name": words[0], "pins": [drain, gate, source, body], "model": words[5], "params": " ".join(words[6:]),
            "node": node, "pair": "lower" if drain == node else "upper",
        })
    if not any(device["pair"] == "lower" for device in devices) or not any(device["pair"] == "upper" for device in devices):
        raise BenchError("osc_core shows no lower and upper pair on da and db")
    return ports, devices


def feedback_load(netlist):
    """The detector's own cells on its fb pin, as the feedback divider's load."""
    ports, lines = subcircuit(netlist, "pfd")
    nets = {"fb": "fb", ports[-2]: "vdd", ports[-1]: "0"}
    loads = []
    for line in lines:
        words = line.split()
        head = [word for word in words[1:] if "=" not in word]
        pins, cell = head[:-1], head[-1]
        if "fb" not in pins:
            continue
        mapped = [nets.get(pin, f"fbload_{pin}") for pin in pins]
        params = [word for word in words[1:] if "=" in word]
        loads.append(" ".join([f"{words[0]}_load", *mapped, cell, *params]))
    if not loads:
        raise BenchError("the detector has no cell on its fb pin")
    return loads


def top_net(ports, pin):
    """The deck's net for a pin of the core."""
    nets = {"da": "da", "db": "db", "s1": "s1", "s2": "s2", "sct": "sct", "en": "en_core", "ibias": "ib_osc",
            "vdd": "vddc", "vss": "0"}
    nets.update({f"b{bit}": f"b{bit}" for bit in range(5)})
    if pin in ports:
        return nets[pin]
    return f"xcore.{pin}"


# decks

def codes(state, vdd, core_enable=True):
    band, bias = state["band"], state["bias_code"]
    pins = [(f"band{bit}", (band >> bit) & 1) for bit in range(4)]
    pins += [(f"b{bit}", (bias >> bit) & 1) for bit in range(5)]
    pins += [("en", 1), ("en_core", 1 if core_enable else 0), ("cal", 0), ("clk_logic", 0)]
    return [f"vcode vcode 0 {vdd:g}"] + [f"r{pin} {pin} {'vcode' if bit else '0'} 1k" for pin, bit in pins]


def oscillator_lines(corner, state, core_enable=True):
    """Oscillator, tank and bank with every real load of the tank, as placed in the top."""
    return [
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT}/spice/div16.sp",
        f".include {ROOT}/bench/ser_load.sp",
        "",
        "* supplies, the core on its own",
        f"vdd vdd 0 {corner['vdd']:g}",
        f"vddc vddc 0 {corner['vdd']:g}",
        "",
        "* codes through 1 kohm",
        *codes(state, corner["vdd"], core_enable),
        "",
        "* oscillator and its loads",
        "xbias en ib_osc ib_amp ib_div ib_buf iref_cp vt_hold vdd 0 bias",
        "xlcp iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xcore da db s1 s2 sct b0 b1 b2 b3 b4 en_core ib_osc vddc 0 osc_core",
        "xxfmr da db s1 s2 sct 0 xfmr",
        "xbank s1 s2 band0 band1 band2 band3 vtune vtrack vdd 0 bank",
        "etrack track_src 0 vt_hold 0 1",
        "rtrack track_src vtrack 10k",
        "ctrack vtrack 0 100p",
        "xamp s1 s2 clk_logic amp_ok en ib_amp vdd 0 ampdet",
        "xdiv2 s1 s2 d2 en ib_div vdd 0 cml_div2",
        "xdiv16 d2 fb vdd 0 div16",
        *feedback_load(corner["netlist"]),
        "xbuf s1 s2 clk_p clk_n en ib_buf vdd 0 cml_buf",
        "xload clk_p clk_n vdd 0 ser_load",
        "xlpf vtune vt_hold cal vdd 0 lpf",
        "",
        "* wire estimates as in the top",
        "cw_s1 s1 0 5f",
        "cw_s2 s2 0 5f",
        "cw_d2 d2 0 5f",
        "cw_fb fb 0 10f",
        "cw_vtune vtune 0 5f",
    ]


def kick_span():
    """Time from the first kick of a run to its last, at the target frequency."""
    return (KICKS // RUNS) * SPACING_PERIODS / TARGET_HZ


def kick_times(run, period):
    """Kick starts of one run, its share of phases spread over the cycle."""
    spacing = SPACING_PERIODS * period
    return [SETTLE + index * spacing + (index * RUNS + run) / KICKS * period for index in range(KICKS // RUNS)]


def kick_source(times):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0", f"{SETTLE / 2:.6e} 0"]
    for start in times:
        points.append(f"{start:.6e} 0 {start + KICK_WIDTH / 2:.6e} {peak:.6e} {start + KICK_WIDTH:.6e} 0")
    return f"ikick 0 da pwl({' '.join(points)})"


def isf_deck(corner, state, run, nodes, period):
    """One kicked transient of the oscillator with every real load of the tank; run None is the unkicked start."""
    if run is None:
        times, stop, saves, name = [], SETTLE + kick_span(), ["v(da)", "v(db)"], "start"
    else:
        times = kick_times(run, period)
        stop = times[-1] + SPACING_PERIODS * period
        saves = ["v(da)", "v(db)", "v(s1)", "v(s2)", "i(vddc)"] + [f"v({node})" for node in DIVIDER_NODES]
        saves += [f"v({node})" for node in nodes if f"v({node})" not in saves]
        name = f"isf{run}"
    lines = [
        f"Reuna impulse sensitivity run {name} at {corner['corner']}",
        *oscillator_lines(corner, state),
        "",
        "* charge kicks into da",
        kick_source(times),
        "",
        "* preset vtune and a start-up kick on the primary",
        f".ic v(vtune)={state['vtune']:.5f} v(xlpf.zero)={state['vtune']:.5f} v(da)=0.26 v(db)=0.24",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saves)}",
        f"tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}",
        f"wrdata {name}.txt {' '.join(saves)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", times


def tank_deck(corner, state):
    """The tank at its lock point with the core disabled, driven by a differential current on the primary."""
    lines = [
        f"Reuna tank at {corner['corner']}",
        *oscillator_lines(corner, state, core_enable=False),
        f"vtune_src vtune_drive 0 {state['vtune']:.5f}",
        "rtune vtune_drive vtune 1meg",
        "itank db da dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 601 3.5g 6.5g",
        "let zr = real(v(da)-v(db))",
        "let zi = imag(v(da)-v(db))",
        "let sr = real(v(s1)-v(s2))",
        "let si = imag(v(s1)-v(s2))",
        "wrdata tank.txt zr zi sr si",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def device_deck(corner, devices, points):
    """Every core device alone at the cycle's bias points."""
    lines = [f"Reuna core device noise at {corner['corner']}", f".include {corner['header']}",
             f".include {corner['netlist']}", ""]
    copies = []
    for device in devices:
        for index, bias in enumerate(points[device["name"]]):
            copy = f"{device['name']}_{index}"
            drain, gate, source, body = (f"{copy}_{pin}" for pin in "dgsb")
            lines += [
                f"vd_{copy} {drain} 0 {bias[0]:.5f}",
                f"vg_{copy} {gate} 0 dc {bias[1]:.5f} ac 1",
                f"vs_{copy} {source} 0 {bias[2]:.5f}",
                f"vb_{copy} {body} 0 {bias[3]:.5f}",
                f"vsense_{copy} {drain} {copy}_dd 0",
                f"{copy} {copy}_dd {gate} {source} {body} {device['model']} {device['params']}",
                f"hout_{copy} out_{copy} 0 vsense_{copy} 1",
            ]
            copies.append((copy, device))
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "op"]
    for index, (copy, device) in enumerate(copies):
        inner = f"@m.{copy}.m{device['model']}"
        lines += [f"let gm = {inner}[gm]", f"let gds = {inner}[gds]",
                  f"echo \"op {copy} gm $&gm gds $&gds\" {'>' if index == 0 else '>>'} operating.txt"]
    for copy, _ in copies:
        lines += [f"noise v(out_{copy}) vg_{copy} {NOISE_SWEEP}", "setplot previous", f"wrdata noise_{copy}.txt onoise_spectrum",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_deck(corner, state):
    """The pump at the lock vtune with both sources on, then off, its reference from the bias block."""
    vdd = corner["vdd"]
    icp = state["icp_code"]
    lines = [
        f"Reuna pump noise at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        "",
        f"vdd vdd 0 {vdd:g}",
        f"vcode vcode 0 {vdd:g}",
        *[f"r{pin} {pin} {'vcode' if bit else '0'} 1k" for pin, bit in
          (("en", 1), ("hold", 0), ("icp0", icp & 1), ("icp1", icp >> 1 & 1))],
        "xbias en ib_osc ib_amp ib_div ib_buf iref_cp vt_hold vdd 0 bias",
        *[f"xl{pin} {pin} {pin} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"
          for pin in ("ib_osc", "ib_amp", "ib_div", "ib_buf")],
        "",
        "* switch controls held through the detector's output resistance",
        *[f"v{pin} {pin}_src 0 {vdd if on else 0:g}\nr{pin} {pin}_src {pin} 1k"
          for pin, on in (("up", 1), ("upb", 0), ("dn", 1), ("dnb", 0))],
        "xcp up upb dn dnb hold icp0 icp1 iref_cp pump_out vt_hold vt_low vt_high en vdd 0 cp",
        "cw_low vt_low 0 2f",
        "cw_high vt_high 0 2f",
        "",
        "* output held at the lock vtune, its current read through a 1 ohm transresistance",
        "vsense pump_out pump_hold 0",
        f"vpump pump_hold 0 dc {state['vtune']:.5f} ac 1",
        "hout out 0 vsense 1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "alter vdn dc=0",
        f"alter vdnb dc={vdd:g}",
        "op",
        "let up = i(vsense)",
        "echo \"up $&up\" > pump_current.txt",
        "alter vup dc=0",
        f"alter vupb dc={vdd:g}",
        f"alter vdn dc={vdd:g}",
        "alter vdnb dc=0",
        "op",
        "let down = i(vsense)",
        "echo \"down $&down\" >> pump_current.txt",
        f"alter vup dc={vdd:g}",
        "alter vupb dc=0",
        f"noise v(out) vpump {NOISE_SWEEP}",
        "setplot previous",
        "wrdata noise_pump_on.txt onoise_spectrum",
        "destroy all",
        "alter vup dc=0",
        f"alter vupb dc={vdd:g}",
        "alter vdn dc=0",
        f"alter vdnb dc={vdd:g}",
        f"noise v(out) vpump {NOISE_SWEEP}",
        "setplot previous",
        "wrdata noise_pump_off.txt onoise_spectrum",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def overlap_deck(corner, state):
    """Detector and pump in lock with the inputs in phase, for the time both pump sources are on."""
    vdd = corner["vdd"]
    period = 1 / REFERENCE_HZ
    icp = state["icp_code"]
    lines = [
        f"Reuna reset overlap at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        "",
        f"vdd vdd 0 {vdd:g}",
        f"vcode vcode 0 {vdd:g}",
        *[f"r{pin} {pin} {'vcode' if bit else '0'} 1k" for pin, bit in
          (("en", 1), ("cal", 0), ("hold", 0), ("icp0", icp & 1), ("icp1", icp >> 1 & 1))],
        "",
        "* reference and feedback in phase through 300 ohm",
        f"vref ref_src 0 pulse(0 {vdd:g} 1n 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})",
        "rref ref_src ref_in 300",
        f"vfb fb_src 0 pulse(0 {vdd:g} 1n 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})",
        "rfb fb_src fb 300",
        "",
        "xbias en ib_osc ib_amp ib_div ib_buf iref_cp vt_hold vdd 0 bias",
        *[f"xl{pin} {pin} {pin} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"
          for pin in ("ib_osc", "ib_amp", "ib_div", "ib_buf")],
        "xpfd ref_in fb up upb dn dnb in_window vdd 0 pfd",
        "xcp up upb dn dnb hold icp0 icp1 iref_cp vtune vt_hold vt_low vt_high en vdd 0 cp",
        "xlpf vtune vt_hold cal vdd 0 lpf",
        "cw_up up 0 2f",
        "cw_dn dn 0 2f",
        "cw_upb upb 0 2f",
        "cw_dnb dnb 0 2f",
        f".ic v(vtune)={state['vtune']:.5f} v(xlpf.zero)={state['vtune']:.5f}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(upb) v(dn)",
        f"tran 10p {2e-9 + 2 * period:.6e} 0 10p",
        "wrdata overlap.txt v(upb) v(dn)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# runs

def simulate(corner, name, text):
    """Run one deck in the corner's folder; any ngspice error fails the bench."""
    try:
        return run_deck(corner["folder"], name, text)[0]
    except MeasureError as error:
        raise BenchError(str(error)) from None


def read_table(path, names=None, header=True):
    """Columns of a wrdata file with one scale column, keyed by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if header:
        names = ["scale"] + lines[0].split()[1:]
        lines = lines[1:]
    rows = []
    for number, line in enumerate(lines, 2 if header else 1):
        words = line.split()
        if len(words) != len(names):
            raise BenchError(f"{path}:{number}: {len(words)} columns, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


# measurements

def fundamental(times, values, start, stop):
    """Frequency, amplitude and phase of a waveform's fundamental over whole cycles between two times."""
    edges = crossings(times, values, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise BenchError(f"fewer than three cycles between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    grid = np.linspace(edges[0], edges[-1], 64 * (edges.size - 1), endpoint=False)
    sampled = np.interp(grid, times, values)
    omega = 2 * math.pi / period
    component = 2 * np.mean(sampled * np.exp(-1j * omega * grid))
    return 1 / period, float(abs(component)), float(np.angle(component))


def slew_rate(times, values, level):
    """Mean magnitude of the slope at every crossing of a level, both directions."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    index = np.nonzero(np.sign(values[:-1] - level) * np.sign(values[1:] - level) < 0)[0]
    if index.size < 2:
        raise BenchError("a divider node made fewer than two edges")
    return float(np.mean(np.abs((values[index + 1] - values[index]) / (times[index + 1] - times[index]))))


def pulse_overlap(times, upb, dn, level, after):
    """Time that both pump sources stay on for the first pulse pair after a time: upb low and dn high."""
    up_on = crossings(times, upb, level, rising=False)
    up_off = crossings(times, upb, level, rising=True)
    dn_on = crossings(times, dn, level, rising=True)
    dn_off = crossings(times, dn, level, rising=False)
    starts = [edges[edges > after] for edges in (up_on, dn_on)]
    if any(edges.size == 0 for edges in starts):
        raise BenchError("the detector gave no up or down pulse")
    on = max(starts[0][0], starts[1][0])
    ends = [edges[edges > on] for edges in (up_off, dn_off)]
    if any(edges.size == 0 for edges in ends):
        raise BenchError("an up or down pulse never ended")
    overlap = min(ends[0][0], ends[1][0]) - on
    if overlap <= 0:
        raise BenchError("the up and down pulses did not overlap")
    return overlap


def split_spectrum(frequencies, density):
    """White level and flicker part of a current noise density (A^2/Hz).

    The white level is the top decade less the flicker slope fitted two decades below it."""
    frequencies, density = np.asarray(frequencies, float), np.asarray(density, float)
    top = frequencies >= frequencies[-1] / 10
    low = (frequencies >= frequencies[-1] / 1e4) & (frequencies <= frequencies[-1] / 1e3)
    slope, intercept = np.polyfit(np.log(frequencies[low]), np.log(density[low]), 1)
    flicker = np.exp(intercept + slope * np.log(frequencies))
    white = float(np.mean(np.maximum(density[top] - flicker[top], 0.0)))
    if not white > 0:
        white = float(np.min(density[top]))
    return white, np.maximum(density - white, 0.0)


def isf_from_run(table, times, kick_period):
    """Phase step per injected charge and the phase of each kick, cos convention on da - db."""
    time_axis = table["scale"]
    primary = table["v(da)"] - table["v(db)"]
    rising = crossings(time_axis, primary, 0.0)

    # find the offset between the waveform's rising crossing and its fundamental's
    frequency, _, angle = fundamental(time_axis, primary, SETTLE - 1.5e-9, SETTLE - GUARD)
    period = 1 / frequency
    reference = rising[rising < SETTLE - GUARD][-1]
    offset = math.remainder(2 * math.pi * frequency * reference + angle + math.pi / 2, 2 * math.pi)

    phases, sensitivity, steps = [], [], []
    spacing = SPACING_PERIODS * kick_period
    for index, start in enumerate(times):
        middle = start + KICK_WIDTH / 2
        before = (max(start - spacing + RECOVERY, SETTLE - (spacing - RECOVERY)), start - GUARD)
        after = (start + RECOVERY, start + spacing - GUARD)
        shift, stretch = model.kick_response(rising, middle, before, after)
        last = rising[rising < start][-1]
        phases.append(-math.pi / 2 + offset + 2 * math.pi * (middle - last) / period)
        sensitivity.append(-2 * math.pi * shift / period / KICK_CHARGE)
        steps.append(-stretch / period ** 2 / KICK_CHARGE)
    return np.mod(phases, 2 * math.pi), np.array(sensitivity), period, np.array(steps)


def largest_gap(phases):
    """Widest stretch of the cycle, in radians, with no sample in it."""
    ordered = np.sort(np.mod(np.asarray(phases, float), 2 * math.pi))
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 2 * math.pi]]))))


def bias_points(table, devices, ports, frequency, angle, vdd):
    """Terminal voltages of each core device at evenly spaced phases of the last settled cycle."""
    start = SETTLE - GUARD - 1 / frequency
    moments = start + np.arange(PHASES) / PHASES / frequency
    phases = np.mod(2 * math.pi * frequency * moments + angle, 2 * math.pi)
    points = {}
    for device in devices:
        columns = []
        for pin in device["pins"]:
            net = top_net(ports, pin)
            if net == "0":
                columns.append(np.zeros(PHASES))
            elif net == "vddc":
                columns.append(np.full(PHASES, vdd))
            else:
                columns.append(np.interp(moments, table["scale"], table[f"v({net})"]))
        points[device["name"]] = list(zip(*columns))
    return phases, points


def tank_figures(table, frequency):
    """Rin, A0 and Q of the tank at its resonance nearest the oscillation frequency."""
    hertz = table["scale"]
    impedance = table["zr"] + 1j * table["zi"]
    secondary = table["sr"] + 1j * table["si"]
    angle = np.unwrap(np.angle(impedance))
    zeros = np.nonzero((angle[:-1] > 0) & (angle[1:] <= 0))[0]
    if zeros.size == 0:
        raise BenchError("the tank impedance shows no resonance between 3.5 and 6.5 GHz")
    index = zeros[np.argmin(np.abs(hertz[zeros] - frequency))]
    fraction = angle[index] / (angle[index] - angle[index + 1])
    resonance = hertz[index] + fraction * (hertz[index + 1] - hertz[index])
    rin = float(np.interp(resonance, hertz, np.abs(impedance)))
    slope = (angle[index + 1] - angle[index]) / (hertz[index + 1] - hertz[index])
    quality = abs(slope) * resonance / 2
    gain = float(np.interp(resonance, hertz, np.abs(secondary) / np.abs(impedance)))
    return {"resonance_hz": float(resonance), "rin_ohm": rin, "a0": gain, "q": float(quality)}


# corner inputs

def device_figures(folder, devices, phases, temp_c):
    """Each core device's noise over the cycle, with the book's GDS,EF and the gamma of each pair."""
    path = folder / "operating.txt"
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    operating = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 6 or words[0] != "op":
            raise BenchError(f"{path}: unreadable line {line!r}")
        operating[words[1]] = (float(words[3]), float(words[5]))

    noise, sums, gds_ef = [], {"lower": [0.0, 0.0], "upper": [0.0, 0.0]}, 0.0
    thermal = 4 * model.BOLTZMANN * model.kelvin(temp_c)
    for device in devices:
        gm, gds, white, flicker = [], [], [], []
        for index in range(PHASES):
            copy = f"{device['name']}_{index}"
            if copy not in operating:
                raise BenchError(f"the device run printed no operating point for {copy}")
            spectrum = read_table(folder / f"noise_{copy}.txt", ["frequency", "density"], header=False)
            level, rest = split_spectrum(spectrum["frequency"], spectrum["density"] ** 2)
            gm.append(operating[copy][0])
            gds.append(operating[copy][1])
            white.append(level)
            flicker.append(rest)
        noise.append({"name": device["name"], "node": device["node"], "phase": phases, "white": white,
                      "flicker": flicker, "frequencies": spectrum["frequency"]})
        sums[device["pair"]][0] += model.effective(phases, white)
        sums[device["pair"]][1] += thermal * model.effective(phases, gm)
        gds_ef += model.effective(phases, gds) / len(devices)
    return noise, gds_ef, {pair: values[0] / values[1] for pair, values in sums.items()}


def pump_figures(folder, vdd):
    """Pump currents and its output noise averaged over the reference period."""
    wave = read_table(folder / "overlap.txt")
    overlap = pulse_overlap(wave["scale"], wave["v(upb)"], wave["v(dn)"], vdd / 2, 1e-9 + 1 / REFERENCE_HZ)
    share = overlap * REFERENCE_HZ
    path = folder / "pump_current.txt"
    words = path.read_text().split() if path.is_file() else []
    if len(words) != 4 or words[0] != "up" or words[2] != "down":
        raise BenchError(f"{path}: no pump currents")
    up, down = float(words[1]), -float(words[3])
    if not (up > 0 and down > 0):
        raise BenchError(f"pump currents read {up * 1e6:.1f} uA up and {down * 1e6:.1f} uA down")
    on = read_table(folder / "noise_pump_on.txt", ["frequency", "density"], header=False)
    off = read_table(folder / "noise_pump_off.txt", ["frequency", "density"], header=False)

    # Noise slower than the reference is gated coherently, so its power scales with the square of the
    # share. Only the white part, which aliases down from around every reference harmonic, scales with the share.
    level, _ = split_spectrum(on["frequency"], on["density"] ** 2)
    density = share ** 2 * on["density"] ** 2 + (share - share ** 2) * level + (1 - share) * off["density"] ** 2
    return {"offsets_hz": on["frequency"], "current_a2_per_hz": density, "overlap_s": overlap, "up_a": up, "down_a": down}


def noise_inputs(corner, state):
    """Simulated sensitivities and device noise at one corner and oscillator state, for the loop budget."""
    for key in ("band", "bias_code", "vtune", "icp_code"):
        if key not in state:
            raise BenchError(f"the oscillator state lacks {key}")
    temp_c = corner.get("temp_c", float(os.environ.get("SIGNOFF_TEMP", "27")))
    corner = dict(corner, folder=Path(corner["folder"]) / "noise")
    corner["folder"].mkdir(parents=True, exist_ok=True)
    folder = corner["folder"]
    ports, devices = core_devices(corner["netlist"])
    nodes = sorted({top_net(ports, pin) for device in devices for pin in device["pins"]} - {"0", "vddc"})
    print(f"noise inputs at {corner['corner']}: band {state['band']}, bias code {state['bias_code']}, "
          f"vtune {state['vtune']:.3f} V, {len(devices)} core devices", flush=True)

    # Time the kicks from the mean period of an unkicked start over the span the kicks cover, because 20
    # periods of spacing turn a 0.4% frequency offset into a phase error of a tenth of a cycle a kick, and the
    # varactor nodes behind their feeds still move the frequency by a few MHz after SETTLE.
    text, _ = isf_deck(corner, state, None, nodes, None)
    with ThreadPoolExecutor(2) as pool:
        tank_job = pool.submit(simulate, corner, "tank", tank_deck(corner, state))
        simulate(corner, "start", text)
        tank_job.result()
    start = read_table(folder / "start.txt")
    period = 1 / fundamental(start["scale"], start["v(da)"] - start["v(db)"], SETTLE, SETTLE + kick_span() - GUARD)[0]

    # kick the oscillator in two transients, half the phases each
    decks = [isf_deck(corner, state, run, nodes, period) for run in range(RUNS)]
    with ThreadPoolExecutor(RUNS) as pool:
        list(pool.map(lambda run: simulate(corner, f"isf{run}", decks[run][0]), range(RUNS)))
    tables = [read_table(folder / f"isf{run}.txt") for run in range(RUNS)]

    # read the cycle from the settled stretch before the first kick
    first = tables[0]
    frequency, amplitude, angle = settled_fundamental(first, first["v(da)"] - first["v(db)"])
    _, secondary, _ = settled_fundamental(first, first["v(s1)"] - first["v(s2)"])
    settled = (first["scale"] > SETTLE - 1.5e-9) & (first["scale"] < SETTLE - GUARD)
    idc = -float(np.mean(first["i(vddc)"][settled]))
    _, earlier, _ = fundamental(first["scale"], first["v(da)"] - first["v(db)"], SETTLE - 3e-9, SETTLE - 1.5e-9)
    phases, points = bias_points(first, devices, ports, frequency, angle, corner["vdd"])
    print(f"  cycle: {frequency / 1e9:.4f} GHz, primary {amplitude:.3f} V ({100 * (amplitude / earlier - 1):+.2f}% "
          f"over the 1.5 ns before), secondary {secondary:.3f} V, core {idc * 1e3:.2f} mA", flush=True)

    # run the device and pump noise, the tank and the overlap
    device_text = device_deck(corner, devices, points)
    with ThreadPoolExecutor(2) as pool:
        device_job = pool.submit(simulate, corner, "devices", device_text)
        pump_job = pool.submit(lambda: (simulate(corner, "pump", pump_deck(corner, state)),
                                        simulate(corner, "overlap", overlap_deck(corner, state))))
        device_job.result()
        pump_job.result()

    # measure the impulse sensitivity
    isf_phase, sensitivity, frequency_steps = [], [], []
    for run in range(RUNS):
        phase, values, _, steps = isf_from_run(tables[run], decks[run][1], period)
        isf_phase += list(phase)
        sensitivity += list(values)
        frequency_steps += list(steps)
    isf_phase, sensitivity = np.array(isf_phase), np.array(sensitivity)
    gap = largest_gap(isf_phase)
    if gap > 2 * math.pi / 5:
        raise BenchError(f"the kicks leave {math.degrees(gap):.0f} degrees of the cycle unsampled")

    # normalise by the single-ended charge swing, twice the differential capacitance at half the amplitude
    tank = tank_figures(read_table(folder / "tank.txt"), frequency)
    capacitance = tank["q"] / (2 * math.pi * tank["resonance_hz"] * tank["rin_ohm"])
    isf_rms, isf_dc = model.isf_parts(isf_phase, sensitivity * capacitance * amplitude)

    # combine the book's noise factor and the ISF estimate
    device_noise, gds_ef, gammas = device_figures(folder, devices, phases, temp_c)
    factor = model.noise_factor(tank["rin_ohm"], gds_ef, gammas["lower"], gammas["upper"], tank["a0"])
    offsets = np.logspace(3, 9, 121)
    book, efficiencies = model.book_phase_noise(offsets, factor, tank["rin_ohm"], tank["q"], amplitude, idc,
                                                corner["vdd"], temp_c, frequency)
    white, flicker = model.isf_phase_noise(offsets, isf_phase, sensitivity, device_noise, tank["rin_ohm"], temp_c)
    # The book's figure and the white part through the ISF cover the same sources, so the larger is kept.
    oscillator = 10 * np.log10(np.maximum(10 ** (book / 10), 10 ** (white / 10)) + 10 ** (flicker / 10))
    above = np.nonzero(flicker < white)[0]

    # estimate the divider edges
    stages = {node: model.edge_jitter(slew_rate(first["scale"], first[f"v({node})"], corner["vdd"] / 2),
                                      DIVIDER_NODE_F, temp_c) for node in DIVIDER_NODES}

    return {
        "corner": corner["corner"],
        "temp_c": temp_c,
        "frequency_hz": TARGET_HZ,
        "oscillator": {
            "offsets_hz": offsets, "dbc": oscillator, "book_dbc": book, "white_dbc": white, "flicker_dbc": flicker,
            "frequency_hz": frequency, "amplitude_v": amplitude, "secondary_v": secondary, "idc_a": idc,
            "amplitude_drift_pct": 100 * (amplitude / earlier - 1),
            "tank": tank, "noise_factor": factor, "gds_ef_s": gds_ef, "gamma_lower": gammas["lower"],
            "gamma_upper": gammas["upper"], "isf_rms": isf_rms, "isf_dc": isf_dc,
            "flicker_corner_hz": float(offsets[above[0]]) if above.size else None,
            "isf_phase": isf_phase, "isf_rad_per_c": sensitivity, **efficiencies,
            "kick_frequency_step_hz_per_c": float(np.sqrt(np.mean(np.square(frequency_steps)))),
        },
        "pump": pump_figures(folder, corner["vdd"]),
        "divider": {"edge_jitter_s": math.sqrt(sum(value ** 2 for value in stages.values())), "stages": stages},
        "reference": dict(CRYSTAL),
    }


def settled_fundamental(table, values):
    return fundamental(table["scale"], values, SETTLE - 1.5e-9, SETTLE - GUARD)


def print_inputs(inputs, budget):
    oscillator = inputs["oscillator"]
    tank = oscillator["tank"]
    figures = {
        "osc_frequency_ghz": oscillator["frequency_hz"] / 1e9,
        "primary_amplitude_v": oscillator["amplitude_v"],
        "amplitude_drift_pct": oscillator["amplitude_drift_pct"],
        "tank_gain_a0": tank["a0"],
        "tank_rin_ohm": tank["rin_ohm"],
        "tank_q": tank["q"],
        "gds_ef_ms": oscillator["gds_ef_s"] * 1e3,
        "gamma_lower": oscillator["gamma_lower"],
        "gamma_upper": oscillator["gamma_upper"],
        "noise_factor_db": 10 * math.log10(oscillator["noise_factor"]),
        "isf_rms": oscillator["isf_rms"],
        "isf_dc": oscillator["isf_dc"],
        "kick_frequency_step_khz_per_fc": oscillator["kick_frequency_step_hz_per_c"] * 1e-18,
        "osc_white_pn_1mhz_dbc": float(np.interp(6.0, np.log10(oscillator["offsets_hz"]), oscillator["white_dbc"])),
        "osc_flicker_pn_1mhz_dbc": float(np.interp(6.0, np.log10(oscillator["offsets_hz"]), oscillator["flicker_dbc"])),
        "osc_pn_1mhz_dbc": float(np.interp(6.0, np.log10(oscillator["offsets_hz"]), oscillator["dbc"])),
        "osc_book_pn_1mhz_dbc": float(np.interp(6.0, np.log10(oscillator["offsets_hz"]), oscillator["book_dbc"])),
        "pump_overlap_ns": inputs["pump"]["overlap_s"] * 1e9,
        "pump_up_ua": inputs["pump"]["up_a"] * 1e6,
        "pump_down_ua": inputs["pump"]["down_a"] * 1e6,
        "divider_edge_jitter_fs": inputs["divider"]["edge_jitter_s"] * 1e15,
        "jitter_ps": budget["jitter_ps"],
    }
    if oscillator["flicker_corner_hz"]:
        figures["osc_flicker_corner_mhz"] = oscillator["flicker_corner_hz"] / 1e6
    figures.update({f"jitter_{name}_ps": value for name, value in budget["by_source"].items()})
    print("estimates from simulated sensitivities and device noise; ngspice has no periodic noise analysis")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}", flush=True)


def find_state(corner):
    """Trim, tuning curves and the band nearest the target at vt_hold, as the controller would leave them."""
    import tank
    try:
        trimmed = tank.trim(corner)
        tuned = tank.tuning(corner, trimmed["code"])
    except tank.MeasureError as error:
        raise BenchError(str(error)) from None
    band = tuned["lock_band"]
    curve = model.Secants(tuned["curves"][band])
    vtune = curve.solve(TARGET_HZ, tuned["vt_hold_v"])
    if vtune is None:
        raise BenchError(f"band {band} does not reach {TARGET_HZ / 1e9:g} GHz inside vtune 0.4 to 1.4 V")

    # take the smaller gain where the lock point sits on a measured point
    kvco = min(curve.gain(index) for index in curve.secants(vtune))
    print(f"  found: bias code {trimmed['code']}, band {band}, vtune {vtune:.3f} V, "
          f"Kvco {kvco / 1e6:.0f} MHz/V on measured secants, vt_hold {tuned['vt_hold_v']:.3f} V", flush=True)
    return {"band": band, "bias_code": trimmed["code"], "vtune": vtune, "kvco": kvco}, tuned


def main():
    parser = argparse.ArgumentParser(description="noise inputs and jitter estimate at one corner")
    parser.add_argument("--find", action="store_true", help="trim and tune the oscillator first to find the state")
    parser.add_argument("--band", type=int)
    parser.add_argument("--bias", type=int, help="oscillator bias code")
    parser.add_argument("--vtune", type=float, help="lock vtune, V")
    parser.add_argument("--kvco", type=float, help="oscillator gain at the lock point, Hz/V")
    parser.add_argument("--icp-code", type=int, default=PUMP_CODE, help="pump code, the controller's by default")
    parser.add_argument("--icp", type=float, help="pump current, A, else the mean of the measured up and down currents")
    parser.add_argument("--c2", type=float, default=0.25e-12, help="filter C2, F")
    parser.add_argument("--c-vtune", type=float, default=0.2e-12, help="varactor and pump capacitance on vtune, F")
    parser.add_argument("--save", help="write the phase noise by source to this file; CORNER is replaced")
    options = parser.parse_args()
    corner = environment()
    started = time.time()
    try:
        tuned = None
        if options.find:
            chosen, tuned = find_state(corner)
        else:
            chosen = {"band": options.band, "bias_code": options.bias, "vtune": options.vtune, "kvco": options.kvco}
            missing = [name for name, value in chosen.items() if value is None]
            if missing:
                sys.exit("noise.py: give --find, or --band, --bias, --vtune and --kvco")
        state = {"band": chosen["band"], "bias_code": chosen["bias_code"], "vtune": chosen["vtune"],
                 "icp_code": options.icp_code}
        inputs = noise_inputs(corner, state)
        icp = options.icp or (inputs["pump"]["up_a"] + inputs["pump"]["down_a"]) / 2
        loop = model.Loop(icp=icp, kvco=abs(chosen["kvco"]), c2=options.c2 + options.c_vtune)
        print(f"  loop: Icp {icp * 1e6:.1f} uA, Kvco {abs(chosen['kvco']) / 1e6:.0f} MHz/V, "
              f"vtune capacitance {options.c_vtune * 1e15:.0f} fF", flush=True)
        budget = model.jitter(loop, inputs)
        if tuned:
            network = {"r_ohm": loop.resistor, "c1_f": loop.c1, "c2_f": options.c2, "c_vtune_f": options.c_vtune}
            model.print_rows(model.band_rows(tuned["curves"], icp, network, tuned["vt_hold_v"],
                                             residual=tuned["residual_hz"]))
    except (BenchError, ValueError) as error:
        sys.exit(f"noise.py: {error}")
    print_inputs(inputs, budget)
    offset = inputs["oscillator"]["frequency_hz"] - TARGET_HZ
    if abs(offset) > 60e6:
        print(f"noise.py: the state runs {offset / 1e6:+.0f} MHz from {TARGET_HZ / 1e9:g} GHz", flush=True)
    if options.save:
        options.save = options.save.replace("CORNER", corner["corner"])
        hertz, total = budget["phase_noise"]
        names = list(budget["sources"])
        rows = [" ".join(["offset_hz", "total_dbc"] + [f"{name}_dbc" for name in names])]
        for index, offset in enumerate(hertz):
            values = [offset, total[index]] + [budget["sources"][name][index] for name in names]
            rows.append(" ".join(f"{value:.6g}" for value in values))
        Path(options.save).parent.mkdir(parents=True, exist_ok=True)
        Path(options.save).write_text("\n".join(rows) + "\n")
    print(f"noise_minutes = {(time.time() - started) / 60:.3g}", flush=True)


if __name__ == "__main__":
    main()
