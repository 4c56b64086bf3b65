#!/usr/bin/env python3
"""Power estimate of the synthesized controller at tt"""

import json
import os
import re
import shutil
import subprocess
import sys
from bisect import bisect_right
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBERTY_NAME = "sky130_fd_sc_hd__tt_025C_1v80.lib"
VDD = 1.8
CLOCKS_HZ = {"clk_logic": 78.125e6, "fb": 156.25e6}
DATA_RATE_HZ = CLOCKS_HZ["clk_logic"]
ACTIVITY = 0.1           # transitions of a data net per clk_logic cycle
INPUT_SLEW_NS = 0.1      # slew at which the internal energy tables are read
DONT_USE = "-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*"
WIRE_F_PER_SINK = 2e-15  # wire estimate added to the pin load of each sink


def liberty_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / LIBERTY_NAME
    if not path.is_file():
        raise FileNotFoundError(f"Liberty missing: {path}")
    return path


def _numbers(text):
    return [float(value) for value in re.findall(r"[-+0-9.eE]+", text)]


def _block(text, start):
    """Text of the brace group that opens at or after start."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise ValueError("Liberty group is not closed")


def _groups(text, kind):
    """(name, body) of every group of this kind at any depth of text."""
    found = []
    for match in re.finditer(r"\b" + kind + r"\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{", text):
        found.append((match.group(1), _block(text, match.start())))
    return found


def _attribute(text, name):
    match = re.search(r"\b" + name + r"\s*:\s*\"?([^\";]*)\"?\s*;", text)
    return match.group(1).strip() if match else None


def _table(body):
    index_1 = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", body)
    index_2 = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", body)
    values = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if not values:
        raise ValueError("power table without values")
    first = _numbers(index_1.group(1)) if index_1 else [0.0]
    second = _numbers(index_2.group(1)) if index_2 else [0.0]
    flat = _numbers(values.group(1))
    if len(flat) != len(first) * len(second):
        raise ValueError("power table size does not match its indexes")
    rows = [flat[i * len(second):(i + 1) * len(second)] for i in range(len(first))]
    return first, second, rows


def _interpolate(axis, value):
    if len(axis) == 1:
        return 0, 0, 0.0
    value = min(max(value, axis[0]), axis[-1])
    upper = min(max(bisect_right(axis, value), 1), len(axis) - 1)
    lower = upper - 1
    return lower, upper, (value - axis[lower]) / (axis[upper] - axis[lower])


def table_value(table, slew_ns, load_pf):
    first, second, rows = table
    i0, i1, a = _interpolate(first, slew_ns)
    j0, j1, b = _interpolate(second, load_pf)
    low = rows[i0][j0] * (1 - b) + rows[i0][j1] * b
    high = rows[i1][j0] * (1 - b) + rows[i1][j1] * b
    return low * (1 - a) + high * a


def parse_liberty(text, wanted=None):
    """Cells with leakage (W), area and pins: direction, capacitance (F), clock, energy tables (pJ)."""
    units = _attribute(text, "leakage_power_unit")
    scale = {"1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3, "1pW": 1e-12}
    if units not in scale:
        raise ValueError(f"unknown leakage_power_unit {units}")
    if not re.search(r"capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*\"?pf\"?\s*\)", text):
        raise ValueError("capacitive_load_unit must be 1 pF")
    cells = {}
    for match in re.finditer(r"\bcell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)\s*\{", text):
        name = match.group(1)
        if wanted is not None and name not in wanted:
            continue
        body = _block(text, match.start())
        leakage = _attribute(body, "cell_leakage_power")
        if leakage is None:
            raise ValueError(f"cell {name} has no cell_leakage_power")
        pins = {}
        for pin_name, pin_body in _groups(body, "pin"):
            direction = _attribute(pin_body, "direction")
            if direction is None:
                raise ValueError(f"cell {name} pin {pin_name} has no direction")
            energies = []
            for _, power in _groups(pin_body, "internal_power"):
                rise = _groups(power, "rise_power")
                fall = _groups(power, "fall_power")
                if rise and fall:
                    energies.append((_table(rise[0][1]), _table(fall[0][1])))
            pins[pin_name] = {
                "direction": direction,
                "capacitance_f": float(_attribute(pin_body, "capacitance") or 0.0) * 1e-12,
                "clock": _attribute(pin_body, "clock") == "true",
                "energy": energies,
            }
        cells[name] = {"leakage_w": float(leakage) * scale[units], "pins": pins,
                       "area_um2": float(_attribute(body, "area") or 0.0)}
    if wanted is not None and set(wanted) - set(cells):
        raise ValueError("cells missing from the Liberty: " + ", ".join(sorted(set(wanted) - set(cells))))
    return cells


def pin_energy_j(pin, load_f):
    """Internal energy of one transition, the mean of rise and fall over every arc."""
    if not pin["energy"]:
        return 0.0
    total = 0.0
    for rise, fall in pin["energy"]:
        total += 0.5 * (table_value(rise, INPUT_SLEW_NS, load_f * 1e12) + table_value(fall, INPUT_SLEW_NS, load_f * 1e12))
    return total / len(pin["energy"]) * 1e-12


def parse_netlist(text, top="reuna_ctrl"):
    """Cell instances of the top module from Yosys JSON: [(type, {pin: net})], and port nets."""
    data = json.loads(text)
    if top not in data.get("modules", {}):
        raise ValueError(f"module {top} not in the netlist")
    module = data["modules"][top]
    ports = {name: port["bits"] for name, port in module["ports"].items()}
    instances = []
    for cell in module["cells"].values():
        connections = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1:
                raise ValueError(f"{cell['type']} pin {pin} is not a single bit")
            connections[pin] = bits[0]
        instances.append((cell["type"], connections))
    if not instances:
        raise ValueError("netlist holds no cells")
    return instances, ports


def estimate(instances, ports, cells):
    """Leakage and dynamic power (W) of a mapped netlist."""
    clock_nets = {}
    for name, rate in CLOCKS_HZ.items():
        for bit in ports.get(name, []):
            clock_nets[bit] = rate

    # Load of every net from the pins it drives
    loads = {}
    for kind, connections in instances:
        if kind not in cells:
            raise ValueError(f"cell {kind} is not in the Liberty")
        for pin, net in connections.items():
            if pin not in cells[kind]["pins"]:
                raise ValueError(f"cell {kind} has no pin {pin}")
            info = cells[kind]["pins"][pin]
            if info["direction"] == "input":
                loads[net] = loads.get(net, 0.0) + info["capacitance_f"] + WIRE_F_PER_SINK

    # Energy per second of each pin at its net's transition rate
    leakage = 0.0
    dynamic = 0.0
    for kind, connections in instances:
        leakage += cells[kind]["leakage_w"]
        for pin, net in connections.items():
            info = cells[kind]["pins"][pin]
            if info["clock"]:
                if net not in clock_nets:
                    raise ValueError(f"clock pin of {kind} is not on a known clock")
                rate = 2 * clock_nets[net]
            else:
                rate = ACTIVITY * DATA_RATE_HZ
            load = loads.get(net, 0.0)
            dynamic += rate * pin_energy_j(info, load)
            if info["direction"] == "output":
                dynamic += rate * 0.5 * load * VDD ** 2

    # Clock nets driven from the ports
    for net, rate in clock_nets.items():
        dynamic += 2 * rate * 0.5 * loads.get(net, 0.0) * VDD ** 2
    return leakage, dynamic


def synthesize(folder, liberty):
    if shutil.which("yosys") is None:
        raise RuntimeError("yosys not found")
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    if not sources:
        raise FileNotFoundError("no rtl/*.sv")
    script = (f"read_slang {sources}; synth -top reuna_ctrl; dfflibmap -liberty {liberty} {DONT_USE}; "
              f"abc -liberty {liberty} {DONT_USE}; opt_clean; stat -liberty {liberty}; write_json netlist.json")
    with open(folder / "yosys.log", "w") as log:
        result = subprocess.run(["yosys", "-p", script], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"yosys failed, see {folder / 'yosys.log'}")
    return (folder / "netlist.json").read_text()


def logic_power_mw(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    liberty = liberty_path()
    print("synthesizing reuna_ctrl with Yosys on sky130_fd_sc_hd tt_025C_1v80", flush=True)
    instances, ports = parse_netlist(synthesize(folder, liberty))
    print(f"reading the Liberty for {len(instances)} cells", flush=True)
    cells = parse_liberty(liberty.read_text(), {kind for kind, _ in instances})
    leakage, dynamic = estimate(instances, ports, cells)
    return {"total_mw": (leakage + dynamic) * 1e3, "dynamic_mw": dynamic * 1e3,
            "leakage_mw": leakage * 1e3, "cells": len(instances)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "power"))
    result = logic_power_mw(folder)
    print(f"estimate at tt: clocks at 78.125 MHz (clk_logic) and 156.25 MHz (fb), data activity {ACTIVITY} "
          f"per clk_logic cycle, {WIRE_F_PER_SINK * 1e15:.0f} fF of wire a sink, no clock tree")
    print(f"logic_cells = {result['cells']}")
    print(f"logic_leakage_mw = {result['leakage_mw']:.6f}")
    print(f"logic_dynamic_mw = {result['dynamic_mw']:.4f}")
    print(f"logic_power_mw = {result['total_mw']:.4f}")


if __name__ == "__main__":
    main()
