"""Pump bench measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import pump  # noqa: E402
from pll_measure import MeasureError  # noqa: E402

PERIOD = pump.PERIOD


def test_spur_formula():
    print("spur of 200 MHz/V and 100 uV of ripple")
    expected = 20 * math.log10(200e6 * 100e-6 / (2 * 156.25e6))
    assert pump.spur_dbc(200e6, 100e-6) == pytest.approx(expected)
    assert expected == pytest.approx(-83.876, abs=1e-3)
    print("doubling the ripple or the gain adds 6 dB")
    assert pump.spur_dbc(200e6, 200e-6) - pump.spur_dbc(200e6, 100e-6) == pytest.approx(6.0206, abs=1e-4)
    assert pump.spur_dbc(400e6, 100e-6) - pump.spur_dbc(200e6, 100e-6) == pytest.approx(6.0206, abs=1e-4)
    print("a negative Kvco gives the same spur")
    assert pump.spur_dbc(-200e6, 100e-6) == pytest.approx(expected)


@pytest.mark.parametrize("kvco, ripple", [(0, 1e-4), (2e8, 0), (2e8, -1e-4), (float("nan"), 1e-4), (2e8, float("inf"))])
def test_spur_refuses_bad_input(kvco, ripple):
    print(f"spur of Kvco {kvco} and ripple {ripple}")
    with pytest.raises(MeasureError):
        pump.spur_dbc(kvco, ripple)


def ripple_wave(amplitude, drift=0.0, harmonic=0.0, cycles=4, phase=0.3):
    time = np.linspace(0, cycles * PERIOD, 4000 * cycles)
    value = 0.8 + amplitude * np.sin(2 * np.pi * time / PERIOD + phase) + drift * time / PERIOD
    value += harmonic * np.sin(4 * np.pi * time / PERIOD)
    return time, value


def test_fundamental_of_a_sine():
    print("100 uV at the reference, with a second harmonic beside it")
    time, value = ripple_wave(100e-6, harmonic=300e-6)
    assert pump.fundamental(time, value, 1 / PERIOD, PERIOD, 2) == pytest.approx(100e-6, rel=1e-3)
    print("200 uV reads twice as much")
    time, value = ripple_wave(200e-6)
    assert pump.fundamental(time, value, 1 / PERIOD, PERIOD, 2) == pytest.approx(200e-6, rel=1e-3)


def test_fundamental_ignores_drift():
    print("100 uV with 1 mV a cycle of drift")
    time, value = ripple_wave(100e-6, drift=1e-3)
    assert pump.fundamental(time, value, 1 / PERIOD, PERIOD, 2) == pytest.approx(100e-6, rel=1e-3)


def test_fundamental_needs_whole_cycles():
    time, value = ripple_wave(100e-6, cycles=2)
    print("asking for three cycles from a two-cycle wave")
    with pytest.raises(MeasureError):
        pump.fundamental(time, value, 1 / PERIOD, 0.0, 3)
    print("asking for one cycle")
    with pytest.raises(MeasureError):
        pump.fundamental(time, value, 1 / PERIOD, 0.0, 1)


def test_zero_charge_offset():
    print("100 uA of gain and zero charge at +20 ps, points in both orders")
    line = lambda offset: 100e-6 * (offset - 20e-12)
    for first, second in ((0.0, 50e-12), (50e-12, 0.0)):
        offset, gain = pump.zero_charge_offset((first, line(first)), (second, line(second)))
        assert offset == pytest.approx(20e-12, abs=1e-16)
        assert gain == pytest.approx(100e-6)
    print("charge that falls as fb lags means a swapped sense")
    with pytest.raises(MeasureError):
        pump.zero_charge_offset((0.0, 1e-15), (50e-12, -4e-15))
    print("one offset twice")
    with pytest.raises(MeasureError):
        pump.zero_charge_offset((0.0, 1e-15), (0.0, 2e-15))


def test_net_charge():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time > 2e-9) & (time < 2.4e-9), 100e-6, 0.0)
    print("a 100 uA pulse of 0.4 ns carries 40 fC")
    assert pump.net_charge(time, current, 0.0, 5e-9) == pytest.approx(40e-15, rel=0.03)
    assert pump.net_charge(time, -current, 0.0, 5e-9) == pytest.approx(-40e-15, rel=0.03)
    print("a window past the end fails")
    with pytest.raises(MeasureError):
        pump.net_charge(time, current, 5e-9, 12e-9)


def edge_wave(lag, cycles=3, vdd=1.8):
    time = np.linspace(0, cycles * PERIOD, 20000 * cycles)
    ref = np.where((time % PERIOD) < PERIOD / 2, vdd, 0.0)
    fb = np.where(((time - lag) % PERIOD) < PERIOD / 2, vdd, 0.0)
    ref[time < PERIOD / 4] = 0.0
    fb[time < PERIOD / 4 + lag] = 0.0
    return {"time": time, "ref": ref, "fb": fb}


def test_pin_offset_sign():
    print("fb lagging ref by 30 ps reads +30 ps, leading reads -30 ps")
    offset, _ = pump.pin_offset(edge_wave(30e-12), 0.9, PERIOD)
    assert offset == pytest.approx(30e-12, abs=1e-12)
    offset, _ = pump.pin_offset(edge_wave(-30e-12), 0.9, PERIOD)
    assert offset == pytest.approx(-30e-12, abs=1e-12)
    print("fb half a period away fails")
    with pytest.raises(MeasureError):
        pump.pin_offset(edge_wave(PERIOD / 2), 0.9, PERIOD)


def test_worst_keeps_the_sign():
    print("worst of unequal values in both orders")
    assert pump.worst([3.0, -5.0, 4.0]) == -5.0
    assert pump.worst([4.0, -5.0, 3.0][::-1]) == -5.0
    assert pump.worst([-3.0, 5.0]) == 5.0
    with pytest.raises(MeasureError):
        pump.worst([])
