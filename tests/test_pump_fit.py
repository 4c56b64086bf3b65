"""Pump and filter fit tests"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import pump_fit  # noqa: E402
from pll_measure import MeasureError  # noqa: E402
from spice_run import run_deck  # noqa: E402

FREQUENCY = np.geomspace(1e3, 1e9, 61)
CORNER = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}
PUMP_FIGURES = [f"i_{side}_{code}" for code in pump_fit.CODES for side in ("up", "down")] + \
    ["c_vtune", "vt_low", "vt_high"]


def impedance(r_ohm, c1_f, c2_f):
    return 1 / pump_fit.filter_admittance(FREQUENCY, r_ohm, c1_f, c2_f)


def test_fit_recovers_the_planned_filter():
    print("fitting R 16 kohm, C1 15 pF, C2 0.25 pF")
    values = pump_fit.fit_filter(FREQUENCY, impedance(16e3, 15e-12, 0.25e-12))
    assert values["r_ohm"] == pytest.approx(16e3, rel=1e-4)
    assert values["c1_f"] == pytest.approx(15e-12, rel=1e-4)
    assert values["c2_f"] == pytest.approx(0.25e-12, rel=1e-4)


@pytest.mark.parametrize("r_ohm, c1_f, c2_f", [(8e3, 15e-12, 0.25e-12), (16e3, 7.5e-12, 0.25e-12),
                                               (16e3, 15e-12, 0.5e-12)])
def test_fit_follows_a_factor_of_two(r_ohm, c1_f, c2_f):
    print(f"fitting R {r_ohm:g}, C1 {c1_f:g}, C2 {c2_f:g}")
    values = pump_fit.fit_filter(FREQUENCY, impedance(r_ohm, c1_f, c2_f))
    assert values["r_ohm"] == pytest.approx(r_ohm, rel=1e-3)
    assert values["c1_f"] == pytest.approx(c1_f, rel=1e-3)
    assert values["c2_f"] == pytest.approx(c2_f, rel=1e-3)


def test_fit_keeps_the_capacitors_apart():
    print("fitting with C1 and C2 given in the other order of size")
    values = pump_fit.fit_filter(FREQUENCY, impedance(16e3, 0.5e-12, 15e-12))
    assert values["c1_f"] == pytest.approx(0.5e-12, rel=1e-3)
    assert values["c2_f"] == pytest.approx(15e-12, rel=1e-3)


@pytest.mark.parametrize("case", ["nan", "short", "unequal", "zero frequency", "descending", "resistor"])
def test_fit_refuses_garbled_input(case):
    print(f"fitting garbled input: {case}")
    frequency, data = FREQUENCY.copy(), impedance(16e3, 15e-12, 0.25e-12)
    if case == "nan":
        data[10] = np.nan
    elif case == "short":
        frequency, data = frequency[:5], data[:5]
    elif case == "unequal":
        data = data[:-1]
    elif case == "zero frequency":
        frequency[0] = 0
    elif case == "descending":
        frequency = frequency[::-1]
    elif case == "resistor":
        data = np.full(frequency.shape, 16e3 + 0j)
    with pytest.raises(MeasureError):
        pump_fit.fit_filter(frequency, data)


def test_figures_are_read_and_checked():
    print("reading printed figures")
    text = "progress: code 0\ni_up_0 = 9.9e-05\nc_vtune = 1.6e-14\n"
    assert pump_fit.read_figures(text, ["i_up_0", "c_vtune"]) == {"i_up_0": 9.9e-05, "c_vtune": 1.6e-14}
    with pytest.raises(MeasureError):
        pump_fit.read_figures(text, ["i_down_0"])
    with pytest.raises(MeasureError):
        pump_fit.read_figures("i_up_0 = nan\n", ["i_up_0"])
    with pytest.raises(MeasureError):
        pump_fit.read_figures("i_up_0 = 9.9e-05uA\n", ["i_up_0"])


def test_a_missing_threshold_fails():
    print("reading a pump log that printed no vt_high")
    text = "".join(f"{name} = 1e-4\n" for name in PUMP_FIGURES if name != "vt_high")
    assert pump_fit.read_figures(text, PUMP_FIGURES[:-1])["vt_low"] == 1e-4
    with pytest.raises(MeasureError, match="vt_high"):
        pump_fit.read_figures(text, PUMP_FIGURES)


def sweeps(text):
    """Start, stop and step of each DC sweep of vtune's source, with a variable kept as its name."""
    found = []
    for start, stop, step in re.findall(r"(?m)^\s*dc vvt (\S+) (\S+) (\S+)\s*$", text):
        found.append(tuple(value if value.startswith("$") else float(value) for value in (start, stop, step)))
    return found


def test_limit_sweeps_are_coarse_then_bracketed():
    print("reading the DC sweeps of the pump deck")
    found = sweeps(pump_fit.pump_deck(CORNER))
    assert found[0] == (0.15, 1.7, 0.05)
    assert found[1:] == [("$low_from", "$low_to", 0.005), ("$high_from", "$high_to", 0.005)]
    print("no fine sweep across the whole span")
    for start, stop, step in found:
        if step == 0.005:
            assert isinstance(start, str) and isinstance(stop, str)


def stand_in_deck(low_v, high_v, ratio=0.8):
    """The pump deck's threshold steps on behavioural comparators, with vtune a fixed fraction of its source."""
    deck = pump_fit.pump_deck(CORNER)
    steps = deck[deck.index('echo "progress: limit thresholds'):deck.index("quit")]
    return "\n".join([
        "threshold stand-in",
        "vvt vsrc 0 dc 0.9",
        f"rs vsrc vtune {1 - ratio:g}k",
        f"rl vtune 0 {ratio:g}k",
        f"bl vt_low 0 v = 0.9*(1 - tanh(40*(v(vsrc) - {low_v:g})))",
        f"bh vt_high 0 v = 0.9*(1 + tanh(40*(v(vsrc) - {high_v:g})))",
        ".control",
        "set num_threads=1",
        "set hi = 1.8",
        steps,
        "quit",
        ".endc",
        ".end",
        "",
    ])


def full_sweep(low_v, high_v, ratio=0.8):
    """Thresholds that one sweep at 5 mV across the whole span interpolates."""
    source = 0.2 + 0.005 * np.arange(301)
    low = 0.9 * (1 - np.tanh(40 * (source - low_v)))
    high = 0.9 * (1 + np.tanh(40 * (source - high_v)))
    return np.interp(0.9, low[::-1], ratio * source[::-1]), np.interp(0.9, high, ratio * source)


@pytest.mark.parametrize("low_v, high_v", [(0.4123, 1.3671), (0.2131, 1.6988), (0.4499, 1.2502), (0.3752, 1.4012),
                                            (0.4156, 1.0781), (0.7219, 1.4344)])
def test_thresholds_match_the_full_sweep(tmp_path, low_v, high_v):
    print(f"stand-in comparators at {low_v} V and {high_v} V of the source")
    printed, _ = run_deck(tmp_path, "thresholds", stand_in_deck(low_v, high_v))
    figures = pump_fit.read_figures(printed, ["vt_low", "vt_high"])
    expected_low, expected_high = full_sweep(low_v, high_v)
    print(f"vt_low {figures['vt_low']:.6f} against {expected_low:.6f}, "
          f"vt_high {figures['vt_high']:.6f} against {expected_high:.6f}")
    assert figures["vt_low"] == pytest.approx(expected_low, abs=1e-5)
    assert figures["vt_high"] == pytest.approx(expected_high, abs=1e-5)
    assert figures["vt_low"] == pytest.approx(0.8 * low_v, abs=2e-4)
    assert figures["vt_high"] == pytest.approx(0.8 * high_v, abs=2e-4)


def test_a_threshold_outside_the_span_stays_unprinted(tmp_path):
    print("stand-in vt_high comparator at 1.9 V, beyond the sweep")
    (tmp_path / "missing.sp").write_text(stand_in_deck(0.4123, 1.9))
    result = subprocess.run(["ngspice", "-b", "missing.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert pump_fit.read_figures(result.stdout, ["vt_low"])["vt_low"] == pytest.approx(0.8 * 0.4123, abs=2e-4)
    assert "vt_high =" not in result.stdout
    with pytest.raises(MeasureError, match="vt_high"):
        pump_fit.read_figures(result.stdout, ["vt_low", "vt_high"])
    print("the bench's runner refuses the same deck")
    with pytest.raises(MeasureError):
        run_deck(tmp_path, "runner", stand_in_deck(0.4123, 1.9))


def edge_wave(offsets, window_s, vdd=1.8, lead_window_s=None):
    """A flag that is high in each cycle whose offset lies inside the window."""
    lead_window_s = window_s if lead_window_s is None else lead_window_s
    period = pump_fit.PERIOD
    time = np.linspace(0, (len(offsets) + 0.5) * period, 20000)
    index = np.clip(np.floor(time / period - 0.5).astype(int), 0, len(offsets) - 1)
    offsets = np.asarray(offsets)[index]
    inside = np.where(offsets >= 0, offsets < window_s, -offsets < lead_window_s)
    flag = np.where(inside, vdd, 0.0)
    return {"time": time, "in_window": flag}


def test_window_is_found_on_both_sides():
    offsets = [0.0, 0.0] + [0.3e-9, 0.4e-9, 0.5e-9, 0.6e-9] + [-0.3e-9, -0.4e-9, -0.5e-9, -0.6e-9]
    print("window of 0.45 ns on both sides")
    assert pump_fit.window(edge_wave(offsets, 0.45e-9), 1.8, offsets) == pytest.approx(0.45e-9)
    print("unequal sides, in both orders")
    assert pump_fit.window(edge_wave(offsets, 0.45e-9, lead_window_s=0.55e-9), 1.8, offsets) == pytest.approx(0.45e-9)
    assert pump_fit.window(edge_wave(offsets, 0.55e-9, lead_window_s=0.45e-9), 1.8, offsets) == pytest.approx(0.45e-9)
    print("window that never drops")
    with pytest.raises(MeasureError):
        pump_fit.window(edge_wave(offsets, 2e-9), 1.8, offsets)
    print("window that never holds")
    with pytest.raises(MeasureError):
        pump_fit.window(edge_wave(offsets, 0.1e-9), 1.8, offsets)


def test_mismatch_sign_and_size():
    print("up 104 uA, down 96 uA is +8%; swapped, -8%")
    assert pump_fit.mismatch_pct(104e-6, 96e-6) == pytest.approx(8.0)
    assert pump_fit.mismatch_pct(96e-6, 104e-6) == pytest.approx(-8.0)
    for up, down in ((0.0, 1e-4), (1e-4, -1e-4), (float("nan"), 1e-4)):
        with pytest.raises(MeasureError):
            pump_fit.mismatch_pct(up, down)


def low_end_stand_in(threshold_v, hold_v=0.7922):
    """The low-end deck's steps on a behavioural comparator and a pump that sources 150 uA and sinks 148 uA."""
    deck = pump_fit.low_end_deck(CORNER, [1])
    steps = deck[deck.index(".control") + len(".control"):deck.index(".endc")]
    return "\n".join([
        "low-end stand-in",
        "vdd vdd 0 1.8",
        f"vh vt_hold 0 {hold_v:g}",
        "vvt vsrc 0 dc 0.9",
        "rs vsrc vres 100",
        "vmeas vres vtune 0",
        "rl vtune 0 100k",
        f"bl vt_low 0 v = 0.9*(1 - tanh(200*(v(vtune) - {threshold_v:g})))",
        "vup up 0 0",
        "vdn dn 0 0",
        "vicp0 icp0 0 0",
        "vicp1 icp1 0 0",
        "bp 0 vtune i = 150u*v(up)/1.8",
        "bn vtune 0 i = 148u*v(dn)/1.8",
        ".control",
        steps,
        ".endc",
        ".end",
        "",
    ])


@pytest.mark.parametrize("threshold_v", [0.4951, 0.3012, 0.6137])
def test_low_end_halves_to_the_threshold(tmp_path, threshold_v):
    hold_v = threshold_v + 0.3 + 0.04
    print(f"stand-in comparator at vtune {threshold_v} V, vt_hold {hold_v:.4f} V")
    printed, _ = run_deck(tmp_path, "low_end", low_end_stand_in(threshold_v, hold_v))
    figures = pump_fit.read_figures(printed, ["vt_hold", "vt_low", "i_up_low_1", "i_down_low_1"])
    assert figures["vt_hold"] == pytest.approx(hold_v)
    assert figures["vt_low"] == pytest.approx(threshold_v, abs=2e-4)
    print(f"vt_low {figures['vt_low']:.5f} V, up {figures['i_up_low_1']:.4g} A, down {figures['i_down_low_1']:.4g} A")
    print("the 100 kohm load at vtune takes its share from up and adds it to down")
    assert figures["i_up_low_1"] == pytest.approx(150e-6 - threshold_v / 100e3, rel=1e-4)
    assert figures["i_down_low_1"] == pytest.approx(148e-6 + threshold_v / 100e3, rel=1e-4)


def test_low_end_outside_its_bracket_prints_nothing(tmp_path):
    print("stand-in comparator 0.15 V below vt_hold - VDD/6, outside the bracket")
    printed, _ = run_deck(tmp_path, "outside", low_end_stand_in(0.3422, 0.7922))
    assert "vt_low =" not in printed and "i_up_low_1 =" not in printed
    with pytest.raises(MeasureError, match="vt_low"):
        pump_fit.read_figures(printed, ["vt_hold", "vt_low"])
