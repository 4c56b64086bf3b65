"""Pump and filter fit tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import pump_fit  # noqa: E402
from pll_measure import MeasureError  # noqa: E402

FREQUENCY = np.geomspace(1e3, 1e9, 61)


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
