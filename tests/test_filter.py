"""Filter bench tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "model")]
import filter as bench  # noqa: E402
import loop as loop_model  # noqa: E402
import pll_measure as measure  # noqa: E402
import pump_fit  # noqa: E402

CORNER = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": 1.8, "temp": 27.0, "folder": "."}
# the tt figures of the first run, to pin the loop model's answer
NETWORK = {"r_ohm": 15.985e3, "c1_f": 15.009e-12, "c2_f": 0.25691e-12, "fit_error": 2e-5}
PAIR = (148.6e-6, 148.7e-6)
PUMP_F = 33.388e-15
LOAD_F = 192.84e-15
KVCO = 244.55e6


def point(vtune, hertz, amplitude=0.86, common=0.9, vt_hold=0.793):
    return {"vtune": vtune, "hertz": hertz, "amplitude": amplitude, "common": common, "vt_hold": vt_hold,
            "amp_ok": True, "startup": {}}


# gain

@pytest.mark.parametrize("flip", [False, True])
def test_gain_known_answer_in_either_order(flip):
    print(f"filter bench: 244.5 MHz/V from two points, {'reversed' if flip else 'in order'}")
    points = [point(0.743, 4.9e9), point(0.843, 4.9e9 + 0.1 * 244.5e6)]
    assert bench.gain(points[::-1] if flip else points) == pytest.approx(244.5e6, rel=1e-9)


@pytest.mark.parametrize("second", [4.9e9 - 24e6, 4.9e9])
def test_falling_or_flat_gain_fails(second):
    print(f"filter bench: a curve from 4.9 GHz to {second / 1e9:.3f} GHz refused")
    with pytest.raises(measure.MeasureError, match="not positive"):
        bench.gain([point(0.743, 4.9e9), point(0.843, second)])


@pytest.mark.parametrize("points", [
    [point(0.8, 5e9)],
    [point(0.8, 5e9), point(0.8, 5e9), point(0.9, 5.02e9)],
    [point(0.75, 5e9), point(0.75, 5.02e9)],
    [point(0.75, float("nan")), point(0.85, 5.02e9)],
    [point(0.75, 0.0), point(0.85, 5.02e9)],
    [{"vtune": 0.75}, point(0.85, 5.02e9)],
])
def test_garbled_points_fail(points):
    print(f"filter bench: {len(points)} garbled points refused")
    with pytest.raises(measure.MeasureError):
        bench.gain(points)


# swing between the points

def test_swing_between_is_the_middle():
    print("filter bench: vtune, frequency and swing midway between two points")
    found = bench.swing_between([point(0.74, 4.90e9, 0.80, 0.88), point(0.84, 4.92e9, 0.90, 0.92, 0.797)])
    assert found == pytest.approx({"vtune": 0.79, "hertz": 4.91e9, "amplitude": 0.85, "common": 0.90, "vt_hold": 0.795})


@pytest.mark.parametrize("name, value", [("amplitude", 0.0), ("common", float("inf")), ("hertz", None),
                                         ("vt_hold", None), ("vt_hold", float("nan"))])
def test_swing_between_refuses_a_missing_or_dead_point(name, value):
    print(f"filter bench: a point with {name} {value} refused")
    low, high = point(0.74, 4.90e9), point(0.84, 4.92e9)
    for changed in (low, high):
        if value is None:
            del changed[name]
        else:
            changed[name] = value
    with pytest.raises(measure.MeasureError):
        bench.swing_between([low, high])


def test_static_pair_straddles_vt_hold(monkeypatch):
    print("filter bench: two static points at band 8, 50 mV either side of vt_hold")
    calls = []

    def fake(corner, band, code, name, above_hold=None):
        calls.append((band, code, name, above_hold))
        return point(0.793 + above_hold, 4.91e9 + above_hold * 244e6)

    monkeypatch.setattr(bench.tank, "static_point", fake)
    below, above = bench.static_pair(CORNER, 11)
    assert sorted(call[3] for call in calls) == pytest.approx([-0.05, 0.05])
    assert {call[0] for call in calls} == {8} and {call[1] for call in calls} == {11}
    assert len({call[2] for call in calls}) == 2
    assert below["vtune"] < above["vtune"]


# filter

def write_impedance(folder, r_ohm, c1_f, c2_f):
    frequency = np.logspace(3, 9, 61)
    impedance = 1 / pump_fit.filter_admittance(frequency, r_ohm, c1_f, c2_f)
    lines = [f"{hertz:.9e} {value.real:.9e} {hertz:.9e} {value.imag:.9e}" for hertz, value in zip(frequency, impedance)]
    (Path(folder) / "filter_impedance.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("r_ohm", [16e3, 8e3])
def test_filter_values_known_answer(tmp_path, monkeypatch, r_ohm):
    print(f"filter bench: R {r_ohm / 1e3:g} kohm, 15 pF and 0.25 pF read back from the impedance")
    write_impedance(tmp_path, r_ohm, 15e-12, 0.25e-12)
    monkeypatch.setattr(bench.pump_fit, "run", lambda corner, name, text: "")
    found = bench.filter_values(dict(CORNER, folder=tmp_path))
    assert found["r_ohm"] == pytest.approx(r_ohm, rel=1e-3)
    assert found["c1_f"] == pytest.approx(15e-12, rel=1e-3)
    assert found["c2_f"] == pytest.approx(0.25e-12, rel=1e-3)


def test_filter_values_without_a_file_fail(tmp_path, monkeypatch):
    print("filter bench: no impedance file refused")
    monkeypatch.setattr(bench.pump_fit, "run", lambda corner, name, text: "")
    with pytest.raises(measure.MeasureError):
        bench.filter_values(dict(CORNER, folder=tmp_path))


def test_garbled_impedance_fails(tmp_path, monkeypatch):
    print("filter bench: a garbled impedance line refused")
    write_impedance(tmp_path, 16e3, 15e-12, 0.25e-12)
    path = tmp_path / "filter_impedance.txt"
    path.write_text(path.read_text().replace("e+03", "e+O3", 1))
    monkeypatch.setattr(bench.pump_fit, "run", lambda corner, name, text: "")
    with pytest.raises(measure.MeasureError):
        bench.filter_values(dict(CORNER, folder=tmp_path))


# pump

@pytest.mark.parametrize("code, bits", [(1, ("$hi", "0")), (2, ("0", "$hi"))])
def test_pump_deck_holds_one_code_and_no_sweep(code, bits):
    print(f"filter bench: the pump deck at code {code}")
    text = bench.pump_deck(CORNER, code)
    assert f"alter vicp0 = {bits[0]}" in text and f"alter vicp1 = {bits[1]}" in text
    assert text.count("alter vicp0") == 1 and text.count("alter vicp1") == 1
    assert 'echo "i_up = $&current"' in text and 'echo "i_down = $&current"' in text
    assert 'echo "c_vtune = $&c40"' in text
    assert "dc vvt" not in text
    assert text.index(".control") > text.index("xcp up upb dn dnb")


def test_pump_values_read_and_refused(monkeypatch):
    print("filter bench: pump figures read from a log, and a log that lacks one refused")
    log = "i_up = 0.000148\ni_down = 0.000150\nc_vtune = 3.3e-14\n"
    monkeypatch.setattr(bench.pump_fit, "run", lambda corner, name, text: log)
    pair, capacitance = bench.pump_values(CORNER, 1)
    assert pair == pytest.approx((148e-6, 150e-6)) and capacitance == pytest.approx(33e-15)
    for broken in ("i_up = 0.000148\nc_vtune = 3.3e-14\n", "i_up = 0.000148\ni_down = nan\nc_vtune = 3.3e-14\n",
                   "i_up = -0.000148\ni_down = 0.000150\nc_vtune = 3.3e-14\n",
                   "i_up = 0.000148\ni_down = 0.000150\nc_vtune = -3.3e-14\n"):
        monkeypatch.setattr(bench.pump_fit, "run", lambda corner, name, text, log=broken: log)
        with pytest.raises(measure.MeasureError):
            bench.pump_values(CORNER, 1)


# varactor load

def ramp_wave(farads, sign=1.0, step=4e-12):
    blocks = bench.blocks
    time = np.arange(0, blocks.LOAD_STOP + step / 2, step)
    rise = np.clip((time - blocks.LOAD_STEP_START) / (blocks.LOAD_STEP_STOP - blocks.LOAD_STEP_START), 0, 1)
    current = np.gradient(sign * farads * blocks.LOAD_SPAN / 2 * rise, time)
    return {"time": time, "below": current, "above": -current, "seconds": 1.0}


def test_varactor_load_known_answer(monkeypatch):
    print("filter bench: 150 fF read from the gates' charge on two steps either side of vt_hold")
    decks = []
    monkeypatch.setattr(bench.blocks, "load_deck", lambda *arguments: decks.append(arguments) or "deck")
    monkeypatch.setattr(bench.blocks, "simulate", lambda corner, name, text, names: ramp_wave(150e-15))
    state = {"vtune": 0.793, "hertz": 4.91e9, "amplitude": 0.86, "common": 0.9, "vt_hold": 0.795}
    assert bench.varactor_load(CORNER, state) == pytest.approx(150e-15, rel=1e-6)
    assert decks == [(CORNER, 8, 0.793, 0.9, 0.86, 4.91e9, 0.795)]


@pytest.mark.parametrize("farads, sign", [(150e-15, -1.0), (0.0, 1.0), (2e-12, 1.0)])
def test_varactor_load_out_of_range_fails(monkeypatch, farads, sign):
    print(f"filter bench: a load of {sign * farads * 1e15:g} fF refused")
    monkeypatch.setattr(bench.blocks, "load_deck", lambda *arguments: "deck")
    monkeypatch.setattr(bench.blocks, "simulate", lambda corner, name, text, names: ramp_wave(farads, sign))
    with pytest.raises(measure.MeasureError):
        bench.varactor_load(CORNER, {"vtune": 0.793, "hertz": 4.91e9, "amplitude": 0.86, "common": 0.9,
                                     "vt_hold": 0.795})


# loop

def test_judge_known_answer():
    print("filter bench: the tt loop, 66.0 degrees at 4.19 MHz, and 48.5 degrees with half the resistor")
    hertz, margin = bench.judge(NETWORK, PAIR, PUMP_F, KVCO, LOAD_F)
    assert margin == pytest.approx(65.98, abs=0.05)
    assert hertz == pytest.approx(4.193e6, rel=2e-3)
    _, halved = bench.judge(dict(NETWORK, r_ohm=NETWORK["r_ohm"] / 2), PAIR, PUMP_F, KVCO, LOAD_F)
    assert halved == pytest.approx(48.51, abs=0.05)


def test_judge_adds_every_capacitance_and_the_mean_current():
    print("filter bench: C2, the pump and the varactor load all on vtune, the pump at the mean of up and down")
    expected = loop_model.Loop(icp=(120e-6 + 180e-6) / 2, kvco=KVCO, resistor=NETWORK["r_ohm"], c1=NETWORK["c1_f"],
                               c2=NETWORK["c2_f"] + PUMP_F + LOAD_F)
    hertz, margin = bench.judge(NETWORK, (120e-6, 180e-6), PUMP_F, KVCO, LOAD_F)
    assert bench.judge(NETWORK, (180e-6, 120e-6), PUMP_F, KVCO, LOAD_F) == pytest.approx((hertz, margin))
    assert margin == pytest.approx(loop_model.phase_margin(expected), abs=1e-6)
    assert hertz == pytest.approx(loop_model.bandwidth(expected), rel=1e-6)
    _, without_load = bench.judge(NETWORK, (120e-6, 180e-6), PUMP_F, KVCO, 0.0)
    assert abs(without_load - margin) > 1


# whole bench on stand-ins

def stand_ins(monkeypatch, above_hertz):
    monkeypatch.setattr(bench, "filter_values", lambda corner: NETWORK)
    monkeypatch.setattr(bench, "pump_values", lambda corner, code: (PAIR, PUMP_F))
    monkeypatch.setattr(bench.blocks, "trimmed", lambda corner: {"code": 11, "amp_ok": True})
    monkeypatch.setattr(bench, "varactor_load", lambda corner, state: LOAD_F)
    monkeypatch.setattr(bench, "static_pair", lambda corner, code: (point(0.743, 4.9e9), point(0.843, above_hertz)))


def test_run_gives_the_row_figure(monkeypatch):
    print("filter bench: the whole bench on stand-ins gives the tt figures")
    stand_ins(monkeypatch, 4.9e9 + 0.1 * KVCO)
    figures = bench.run(dict(CORNER))
    assert figures["phase_margin_deg"] == pytest.approx(65.98, abs=0.05)
    assert figures["kvco_mhz_per_v"] == pytest.approx(244.55, rel=1e-6)
    assert figures["icp_ua"] == pytest.approx(148.65, rel=1e-6)
    assert figures["varactor_load_ff"] == pytest.approx(192.84) and figures["bias_code"] == 11
    assert figures["r_kohm"] == pytest.approx(15.985) and figures["pump_code"] == 1
    assert all(math.isfinite(value) for value in figures.values())


def test_main_fails_on_a_falling_curve(monkeypatch, tmp_path, capsys):
    print("filter bench: a falling curve at band 8 exits non-zero with the reason")
    stand_ins(monkeypatch, 4.9e9 - 0.1 * KVCO)
    monkeypatch.setattr(bench.blocks, "environment", lambda: dict(CORNER, folder=tmp_path))
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert "not positive" in str(stop.value.code)
    assert "phase_margin_deg" not in capsys.readouterr().out


def test_main_prints_every_figure(monkeypatch, tmp_path, capsys):
    print("filter bench: the figure lines, with bench and CPU minutes")
    stand_ins(monkeypatch, 4.9e9 + 0.1 * KVCO)
    monkeypatch.setattr(bench.blocks, "environment", lambda: dict(CORNER, folder=tmp_path))
    bench.main()
    printed = pump_fit.read_figures(capsys.readouterr().out, [
        "phase_margin_deg", "bandwidth_mhz", "r_kohm", "c1_pf", "c2_pf", "kvco_mhz_per_v", "icp_ua",
        "varactor_load_ff", "bias_code", "bench_minutes", "cpu_minutes"])
    assert printed["phase_margin_deg"] == pytest.approx(65.98, abs=0.05)
    assert printed["cpu_minutes"] >= 0


def test_main_without_a_corner_fails(monkeypatch):
    print("filter bench: no corner in the environment refused")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code not in (0, None)
