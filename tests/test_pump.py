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
    assert pump.net_charge(time, current, 0.0, 5e-9) * 1e15 == pytest.approx(40, rel=0.03)
    assert pump.net_charge(time, -current, 0.0, 5e-9) * 1e15 == pytest.approx(-40, rel=0.03)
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


def static_point(hertz, vtune, amplitude=0.86, common=0.91):
    return {"hertz": hertz, "vtune": vtune, "amplitude": amplitude, "common": common, "vt_hold": 0.79}


def test_static_gain():
    print("4.900 GHz at 0.743 V and 4.925 GHz at 0.843 V give 250 MHz/V about 0.793 V")
    found = pump.static_gain(static_point(4.900e9, 0.743, 0.85), static_point(4.925e9, 0.843, 0.87))
    assert found["kvco"] / 1e6 == pytest.approx(250.0)
    assert found["vtune"] == pytest.approx(0.793)
    assert found["frequency"] == pytest.approx(4.9125e9)
    assert found["amplitude"] == pytest.approx(0.86)
    print("a frequency that falls with vtune gives a negative gain")
    found = pump.static_gain(static_point(4.925e9, 0.743), static_point(4.900e9, 0.843))
    assert found["kvco"] / 1e6 == pytest.approx(-250.0)


@pytest.mark.parametrize("low, high", [
    (static_point(4.925e9, 0.843), static_point(4.900e9, 0.743)),
    (static_point(4.900e9, 0.793), static_point(4.925e9, 0.803)),
    ({"hertz": 4.9e9, "vtune": 0.743, "amplitude": 0.86}, static_point(4.925e9, 0.843)),
    (static_point(float("nan"), 0.743), static_point(4.925e9, 0.843)),
    (static_point(4.900e9, 0.743, amplitude=0.0), static_point(4.925e9, 0.843)),
    (static_point("4.9 GHz", 0.743), static_point(4.925e9, 0.843)),
])
def test_static_gain_refuses_bad_points(low, high):
    print(f"static points {low} and {high}")
    with pytest.raises(MeasureError):
        pump.static_gain(low, high)


def test_following_offset():
    print("20 ps and 2 fC at 100 uA place the second run at 0 ps, on either side")
    assert pump.following_offset(20e-12, 2e-15, 100e-6) * 1e12 == pytest.approx(0.0, abs=1e-6)
    assert pump.following_offset(-20e-12, -2e-15, 100e-6) * 1e12 == pytest.approx(0.0, abs=1e-6)
    print("40 ps and 2 fC at 100 uA place it at 20 ps")
    assert pump.following_offset(40e-12, 2e-15, 100e-6) * 1e12 == pytest.approx(20.0)
    print("an estimate nearer than the spread is pushed out to it, towards the estimate")
    assert pump.following_offset(5e-12, 0.3e-15, 100e-6, 10e-12) * 1e12 == pytest.approx(-5.0)
    assert pump.following_offset(5e-12, -0.3e-15, 100e-6, 10e-12) * 1e12 == pytest.approx(15.0)
    print("no gain or a charge that is not a number")
    with pytest.raises(MeasureError):
        pump.following_offset(20e-12, 2e-15, 0.0)
    with pytest.raises(MeasureError):
        pump.following_offset(20e-12, float("nan"), 100e-6)


def test_zero_charge_ripple():
    intrinsic, per_charge = complex(-300e-6, 250e-6), complex(-540e-6, 420e-6) / 1e-15
    point = lambda charge: (charge, intrinsic + per_charge * charge)
    print("points at -0.2 and +0.3 fC give the ripple at zero charge, in either order")
    microvolts = intrinsic * 1e6
    assert pump.zero_charge_ripple(point(-0.2e-15), point(0.3e-15)) * 1e6 == pytest.approx(microvolts, abs=1e-6)
    assert pump.zero_charge_ripple(point(0.3e-15), point(-0.2e-15)) * 1e6 == pytest.approx(microvolts, abs=1e-6)
    print("both on one side extrapolate to it")
    assert pump.zero_charge_ripple(point(0.1e-15), point(0.5e-15)) * 1e6 == pytest.approx(microvolts, abs=1e-6)
    print("the change of ripple with charge, 690 uV a fC, in either order")
    assert pump.charge_ripple(point(-0.2e-15), point(0.3e-15)) * 1e-9 == pytest.approx(per_charge * 1e-9)
    assert pump.charge_ripple(point(0.3e-15), point(-0.2e-15)) * 1e-9 == pytest.approx(per_charge * 1e-9)
    assert abs(per_charge) * 1e-9 == pytest.approx(684.1, abs=0.1)
    print("one charge twice, or a ripple that is not a number")
    with pytest.raises(MeasureError):
        pump.charge_ripple(point(0.1e-15), point(0.1e-15))
    with pytest.raises(MeasureError):
        pump.zero_charge_ripple(point(0.1e-15), point(0.1e-15))
    with pytest.raises(MeasureError):
        pump.zero_charge_ripple(point(0.1e-15), (0.3e-15, complex(float("nan"), 0)))


def test_fundamental_phasor():
    print("100 uV as a cosine at the reference is real and positive, as a sine it lags by 90 degrees")
    time = np.linspace(0, 4 * PERIOD, 16000)
    cosine = pump.fundamental_phasor(time, 0.8 + 100e-6 * np.cos(2 * np.pi * time / PERIOD), 1 / PERIOD, PERIOD, 2)
    sine = pump.fundamental_phasor(time, 0.8 + 100e-6 * np.sin(2 * np.pi * time / PERIOD), 1 / PERIOD, PERIOD, 2)
    assert cosine * 1e6 == pytest.approx(complex(100, 0), abs=0.1)
    assert sine * 1e6 == pytest.approx(complex(0, -100), abs=0.1)


def test_a_clock_before_the_run_fails():
    print("a clock delay below zero")
    with pytest.raises(MeasureError):
        pump.lock_deck({"corner": "tt"}, "early", 1, 0.9, -5e-12, 2, 190e-15)


def low_end_log(currents, vt_hold=0.7922, vt_low=0.4951):
    lines = ["progress: code 0 at vt_low", f"vt_hold = {vt_hold}", f"vt_low = {vt_low}"]
    for code, (up, down) in currents.items():
        lines += [f"i_up_low_{code} = {up:.6e}", f"i_down_low_{code} = {down:.6e}"]
    return "\n".join(lines) + "\n"


CURRENTS = {0: (99e-6, 101e-6), 1: (150e-6, 150e-6), 2: (204e-6, 196e-6), 3: (250e-6, 250e-6)}


def test_low_end_figures():
    print("code 1 in use at vt_low 0.4951 V, code 2 the worst at +4%")
    figures = pump.low_end_figures(low_end_log(CURRENTS), in_use=1)
    assert figures["vt_low_step_v"] == pytest.approx(0.2971)
    assert figures["iup_ua_vt_low"] == pytest.approx(150.0)
    assert figures["mismatch_pct_vt_low"] == pytest.approx(0.0)
    assert figures["mismatch_pct_vt_low_code00"] == pytest.approx(-2.0)
    assert figures["mismatch_pct_vt_low_code10"] == pytest.approx(4.0)
    assert figures["mismatch_pct_vt_low_worst_code"] == pytest.approx(4.0)
    assert figures["mismatch_pct_vt_low_worst_code_signed"] == pytest.approx(4.0)


def test_low_end_worst_keeps_the_sign_in_both_orders():
    swapped = {code: (down, up) for code, (up, down) in CURRENTS.items()}
    print("the same currents with up and down swapped read -4%")
    figures = pump.low_end_figures(low_end_log(swapped), in_use=1)
    assert figures["mismatch_pct_vt_low_worst_code_signed"] == pytest.approx(-4.0)
    assert figures["mismatch_pct_vt_low_worst_code"] == pytest.approx(4.0)
    reordered = {0: CURRENTS[2], 1: CURRENTS[1], 2: CURRENTS[0], 3: CURRENTS[3]}
    assert pump.low_end_figures(low_end_log(reordered), in_use=1)["mismatch_pct_vt_low_worst_code"] == \
        pytest.approx(4.0)


@pytest.mark.parametrize("case", ["no vt_low", "one current missing", "garbled", "zero current",
                                  "vt_low above vt_hold"])
def test_low_end_refuses_a_broken_log(case):
    print(f"low-end log: {case}")
    text = low_end_log(CURRENTS)
    if case == "no vt_low":
        text = text.replace("vt_low = 0.4951\n", "")
    elif case == "one current missing":
        text = text.replace("i_down_low_3", "i_down_high_3")
    elif case == "garbled":
        text = text.replace("i_up_low_1 = 1.500000e-04", "i_up_low_1 = 1.5e-04uA")
    elif case == "zero current":
        text = text.replace("i_up_low_1 = 1.500000e-04", "i_up_low_1 = 0")
    elif case == "vt_low above vt_hold":
        text = text.replace("vt_low = 0.4951", "vt_low = 0.8")
    with pytest.raises(MeasureError):
        pump.low_end_figures(text, in_use=1)
