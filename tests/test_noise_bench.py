"""Noise bench measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import noise as bench  # noqa: E402

PERIOD = 1 / 5.0e9


def kicked_wave(run, size, offset=0.7, frequency=5.01e9):
    """A sine whose phase steps by size * sin(phase) at each kick of a run."""
    times = bench.kick_times(run, PERIOD)
    axis = np.arange(0, times[-1] + bench.SPACING_PERIODS * PERIOD, 1e-12)
    omega = 2 * math.pi * frequency
    phase = omega * axis + offset
    steps = []
    for start in times:
        middle = start + bench.KICK_WIDTH / 2
        at_kick = float(np.interp(middle, axis, phase))
        step = size * math.sin(at_kick)
        phase = phase + step * (axis > middle)
        steps.append((math.fmod(at_kick, 2 * math.pi), step))
    primary = 0.4 * np.cos(phase)
    table = {"scale": axis, "v(da)": primary / 2, "v(db)": -primary / 2}
    return table, times, steps


@pytest.mark.parametrize("run", [0, 1])
def test_isf_of_a_sinusoidal_phase_response(run):
    print(f"noise bench: phase steps of 0.01 sin(phase), run {run}")
    table, times, steps = kicked_wave(run, 0.01)
    phases, sensitivity, period, frequency_steps = bench.isf_from_run(table, times, PERIOD)
    assert period == pytest.approx(1 / 5.01e9, rel=1e-6)
    for (expected_phase, expected_step), found_phase, found in zip(steps, phases, sensitivity):
        assert math.cos(found_phase - expected_phase) == pytest.approx(1.0, abs=1e-6)
        assert found * bench.KICK_CHARGE == pytest.approx(expected_step, abs=2e-5)
    assert np.max(np.abs(frequency_steps)) * bench.KICK_CHARGE < 1e3


def test_isf_sign_follows_the_step():
    print("noise bench: a negative response reads negative")
    table, times, steps = kicked_wave(0, -0.01)
    _, sensitivity, _, _ = bench.isf_from_run(table, times, PERIOD)
    expected = np.array([step for _, step in steps])
    assert np.dot(sensitivity * bench.KICK_CHARGE, expected) > 0.9 * np.dot(expected, expected)


def test_fundamental_of_a_known_sine():
    print("noise bench: amplitude and phase of a sine")
    axis = np.arange(0, 10e-9, 1e-12)
    values = 0.3 * np.cos(2 * math.pi * 5e9 * axis + 0.5) + 0.02
    frequency, amplitude, angle = bench.fundamental(axis, values, 2e-9, 9e-9)
    assert frequency == pytest.approx(5e9, rel=1e-6)
    assert amplitude == pytest.approx(0.3, rel=1e-3)
    assert angle == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(bench.BenchError):
        bench.fundamental(axis, values, 2e-9, 2.3e-9)


def pulses(up_on, up_off, dn_on, dn_off, vdd=1.8):
    axis = np.arange(0, 4e-9, 1e-12)
    upb = np.where((axis > up_on) & (axis < up_off), 0.0, vdd)
    dn = np.where((axis > dn_on) & (axis < dn_off), vdd, 0.0)
    return axis, upb, dn


@pytest.mark.parametrize("order", ["up first", "down first"])
def test_overlap_of_known_pulses(order):
    print(f"noise bench: overlap with the {order}")
    if order == "up first":
        axis, upb, dn = pulses(1.0e-9, 1.8e-9, 1.2e-9, 1.9e-9)
    else:
        axis, upb, dn = pulses(1.2e-9, 1.9e-9, 1.0e-9, 1.8e-9)
    assert bench.pulse_overlap(axis, upb, dn, 0.9, 0.5e-9) == pytest.approx(0.6e-9, abs=2e-12)


def test_overlap_refuses_swapped_or_missing_pulses():
    print("noise bench: inverted or missing pulses")
    axis, upb, dn = pulses(1.0e-9, 1.8e-9, 1.2e-9, 1.9e-9)
    with pytest.raises(bench.BenchError):
        bench.pulse_overlap(axis, upb, np.zeros_like(dn), 0.9, 0.5e-9)
    with pytest.raises(bench.BenchError):
        bench.pulse_overlap(axis, upb, dn, 0.9, 3.0e-9)
    axis, upb, dn = pulses(1.0e-9, 1.2e-9, 1.5e-9, 1.9e-9)
    with pytest.raises(bench.BenchError):
        bench.pulse_overlap(axis, upb, dn, 0.9, 0.5e-9)


def test_slew_rate_of_a_triangle():
    print("noise bench: slope of a 1.8 V, 100 ps triangle")
    axis = np.arange(0, 2e-9, 1e-12)
    values = 1.8 * (1 - np.abs(np.mod(axis, 200e-12) / 100e-12 - 1))
    assert bench.slew_rate(axis, values, 0.9) == pytest.approx(1.8 / 100e-12, rel=1e-3)
    with pytest.raises(bench.BenchError):
        bench.slew_rate(axis, np.zeros_like(axis), 0.9)


def test_white_and_flicker_split():
    print("noise bench: white level under a 1/f part")
    frequencies = np.logspace(3, 11, 81)
    white, flicker = bench.split_spectrum(frequencies, 1e-22 + 1e-14 / frequencies)
    assert white == pytest.approx(1e-22, rel=0.02)
    assert flicker[0] == pytest.approx(1e-17, rel=0.02)
    doubled, _ = bench.split_spectrum(frequencies, 2e-22 + 1e-14 / frequencies)
    assert doubled / white == pytest.approx(2, rel=0.02)


def test_table_reading(tmp_path):
    print("noise bench: wrdata tables read and refused")
    good = tmp_path / "good.txt"
    good.write_text(" time v(da) v(db)\n 0 1 2\n 1e-12 3 4\n")
    table = bench.read_table(good)
    assert list(table["v(db)"]) == [2.0, 4.0]
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(da) v(db)\n 0 1 2\n 1e-12 3\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(bad)
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "missing.txt")
    text = tmp_path / "text.txt"
    text.write_text("1e3 2e-9\n1e4 nan\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(text, ["frequency", "density"], header=False)


def test_core_devices_found_by_their_pins(tmp_path):
    print("noise bench: core devices from a netlist")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt osc_core da db s1 s2 sct b0 b1 b2 b3 b4 en ibias vdd vss",
        "xm1 da s2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15",
        "xm2 db s1 vss vss sky130_fd_pr__nfet_01v8",
        "+ w=12 l=0.15",
        "xm3 vdd s1 da vss sky130_fd_pr__nfet_01v8 w=48 l=0.15",
        "xm4 vdd s2 db vss sky130_fd_pr__nfet_01v8 w=48 l=0.15",
        "xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1",
        "cw da vss 10f",
        ".ends",
    ]) + "\n")
    ports, devices = bench.core_devices(netlist)
    found = {device["name"]: (device["node"], device["pair"]) for device in devices}
    assert found == {"xm1": ("da", "lower"), "xm2": ("db", "lower"), "xm3": ("da", "upper"), "xm4": ("db", "upper")}
    assert devices[1]["params"] == "w=12 l=0.15"
    assert bench.top_net(ports, "vss") == "0" and bench.top_net(ports, "tail") == "xcore.tail"
    netlist.write_text(".subckt osc_core da db s1 s2 sct b0 b1 b2 b3 b4 en ibias vdd vss\n"
                       "xm1 da s2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.core_devices(netlist)


def test_noise_inputs_refuse_a_partial_state(tmp_path):
    print("noise bench: a state without its pump code, a netlist without the core")
    corner = {"header": "header.spice", "netlist": str(tmp_path / "cells.spice"), "folder": tmp_path, "vdd": 1.8,
              "corner": "tt"}
    with pytest.raises(bench.BenchError):
        bench.noise_inputs(corner, {"band": 2, "bias_code": 18, "vtune": 0.77})
    (tmp_path / "cells.spice").write_text(".subckt bank s1 s2\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.noise_inputs(corner, {"band": 2, "bias_code": 18, "vtune": 0.77, "icp_code": 0})


def test_largest_gap_of_the_kicks():
    print("noise bench: unsampled stretch of the cycle")
    even = np.linspace(0, 2 * math.pi, 20, endpoint=False)
    assert bench.largest_gap(even) == pytest.approx(2 * math.pi / 20)
    assert bench.largest_gap(np.linspace(0.1, 1.6, 20)) == pytest.approx(2 * math.pi - 1.5)
    assert bench.largest_gap(np.array([6.0, 0.2, 3.0])) == pytest.approx(3.0)
    assert bench.largest_gap(np.array([3.0, 1.0, 2.0])) == pytest.approx(2 * math.pi - 2.0)


def test_feedback_load_copies_the_detector_input(tmp_path):
    print("noise bench: the detector's fb cell as the divider's load")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt pfd ref fb up upb dn dnb in_window vdd vss",
        "Xrefin1 ref vss vss vdd vdd ref_n sky130_fd_sc_hd__inv_2",
        "Xfbin1 fb vss vss vdd vdd fb_n sky130_fd_sc_hd__inv_2",
        "xfbn fb_x fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        ".ends pfd",
    ]) + "\n")
    assert bench.feedback_load(netlist) == [
        "Xfbin1_load fb 0 0 vdd vdd fbload_fb_n sky130_fd_sc_hd__inv_2",
        "xfbn_load fbload_fb_x fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    ]
    netlist.write_text(".subckt pfd ref fb up upb dn dnb in_window vdd vss\nXa ref vss vss vdd vdd a sky130_fd_sc_hd__inv_2\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.feedback_load(netlist)


def fake_tuning(monkeypatch, curve, vt_hold=0.79):
    import tank

    monkeypatch.setattr(tank, "trim", lambda corner: {"code": 11})
    monkeypatch.setattr(tank, "tuning", lambda corner, code: {"lock_band": 7, "curves": {7: curve},
                                                               "vt_hold_v": vt_hold})


def test_find_state_solves_on_measured_secants(monkeypatch):
    print("noise bench: lock point on the secant between 0.79 and 0.91 V")
    fake_tuning(monkeypatch, [(0.4, 4.90e9), (0.79, 4.98e9), (0.91, 5.03e9), (1.4, 5.06e9)])
    state, _ = bench.find_state({"corner": "test"})
    assert state["vtune"] == pytest.approx(0.79 + 0.12 * 20 / 50)
    assert state["kvco"] == pytest.approx(50e6 / 0.12)
    assert (state["band"], state["bias_code"]) == (7, 11)


@pytest.mark.parametrize("order", [1, -1])
def test_find_state_on_a_measured_point_takes_the_smaller_secant(monkeypatch, order):
    points = [(0.4, 4.90e9), (0.79, 5.00e9), (0.91, 5.03e9), (1.4, 5.06e9)]
    fake_tuning(monkeypatch, points[::order])
    state, _ = bench.find_state({"corner": "test"})
    assert state["vtune"] == pytest.approx(0.79)
    assert state["kvco"] == pytest.approx(min(0.1e9 / 0.39, 30e6 / 0.12))


def test_find_state_without_the_target_fails(monkeypatch):
    fake_tuning(monkeypatch, [(0.4, 4.70e9), (0.79, 4.80e9), (1.4, 4.90e9)])
    with pytest.raises(bench.BenchError):
        bench.find_state({"corner": "test"})


def test_the_start_run_covers_the_kicks():
    print("noise bench: ten kicks a run, 20 periods apart at 5 GHz, span 40 ns")
    assert bench.kick_span() == pytest.approx(40e-9, rel=1e-9)
    for run in range(bench.RUNS):
        times = bench.kick_times(run, PERIOD)
        assert bench.SETTLE <= times[0] and times[-1] <= bench.SETTLE + bench.kick_span()
