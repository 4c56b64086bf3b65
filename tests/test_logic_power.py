"""Logic power estimate tests"""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import logic_power  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic_power"
RATE = 78.125e6
VDD = 1.8
WIRE = 2e-15


def load():
    cells = logic_power.parse_liberty((CASES / "cells.lib").read_text())
    instances, ports = logic_power.parse_netlist((CASES / "netlist.json").read_text())
    return cells, instances, ports


def test_liberty_fields():
    cells, _, _ = load()
    flop = cells["test_dff"]
    assert flop["leakage_w"] == pytest.approx(20e-9)
    assert flop["pins"]["CLK"]["clock"] and not flop["pins"]["D"]["clock"]
    assert flop["pins"]["D"]["capacitance_f"] == pytest.approx(2e-15)
    assert flop["pins"]["Q"]["direction"] == "output"


def test_table_is_read_at_the_load():
    cells, _, _ = load()
    # rise 0.002 to 0.011 pJ over 1 to 10 fF, so 0.005 at 4 fF; fall 0.003
    assert logic_power.pin_energy_j(cells["test_dff"]["pins"]["Q"], 4e-15) == pytest.approx(0.004e-12)
    assert logic_power.pin_energy_j(cells["test_dff"]["pins"]["Q"], 10e-15) == pytest.approx(0.007e-12)


def test_known_power():
    cells, instances, ports = load()
    leakage, dynamic = logic_power.estimate(instances, ports, cells)
    clock_load = 1.5e-15 + WIRE
    q_load = 2e-15 + WIRE
    expected = (2 * RATE * 0.010e-12                                   # flop clock pin
                + 2 * RATE * 0.5 * clock_load * VDD ** 2               # clock net
                + 0.1 * RATE * (0.004e-12 + 0.5 * q_load * VDD ** 2)   # flop output
                + 0.1 * RATE * 0.003e-12)                              # inverter output, no load
    assert leakage == pytest.approx(30e-9)
    assert dynamic == pytest.approx(expected, rel=1e-9)


def test_garbled_liberty_fails():
    text = (CASES / "cells.lib").read_text().replace("cell_leakage_power : 10.0;", "")
    with pytest.raises(ValueError):
        logic_power.parse_liberty(text)
    with pytest.raises(ValueError):
        logic_power.parse_liberty((CASES / "cells.lib").read_text(), {"test_dff", "missing_cell"})


def test_unknown_cell_or_clock_fails():
    cells, _, _ = load()
    data = json.loads((CASES / "netlist.json").read_text())
    module = data["modules"]["reuna_ctrl"]
    module["cells"]["flop"]["type"] = "other_dff"
    instances, ports = logic_power.parse_netlist(json.dumps(data))
    with pytest.raises(ValueError):
        logic_power.estimate(instances, ports, cells)
    module["cells"]["flop"]["type"] = "test_dff"
    module["cells"]["flop"]["connections"]["CLK"] = [3]
    instances, ports = logic_power.parse_netlist(json.dumps(data))
    with pytest.raises(ValueError):
        logic_power.estimate(instances, ports, cells)


def test_missing_inputs_fail(tmp_path, monkeypatch):
    with pytest.raises(ValueError):
        logic_power.parse_netlist('{"modules": {}}')
    with pytest.raises(json.JSONDecodeError):
        logic_power.parse_netlist("not json")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        logic_power.liberty_path()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError):
        logic_power.liberty_path()
