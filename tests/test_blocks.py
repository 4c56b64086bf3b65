"""Loop bench tests"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import blocks  # noqa: E402
from pll_measure import MeasureError  # noqa: E402


def controller_pump_code(text):
    """The controller's one pump code outside manual mode, refused unless icp is driven from it."""
    codes = re.findall(r"localparam\s+logic\s*\[1:0\]\s*PumpCode\s*=\s*2'd(\d)\s*;", text)
    if len(codes) != 1:
        raise ValueError(f"{len(codes)} PumpCode definitions in the controller, one expected")
    if not re.search(r"\bicp\s*=\s*ctrl_manual\s*\?\s*reg_icp\s*:\s*PumpCode\s*;", text):
        raise ValueError("the controller does not drive icp from PumpCode outside manual mode")
    return int(codes[0])


def test_pump_code_matches_the_controller():
    print("blocks: the controller's pump code equals PUMP_CODE")
    text = (ROOT / "rtl" / "reuna_ctrl.sv").read_text()
    assert controller_pump_code(text) == blocks.PUMP_CODE


@pytest.mark.parametrize("text", [
    "",
    "localparam logic [1:0] PumpCode = 2'd1;\n",
    "localparam logic [1:0] PumpCode = 2'd1;\nicp = ctrl_manual ? reg_icp : pump_code(band_code);\n",
    "localparam logic [1:0] PumpCode = 2'd1;\nlocalparam logic [1:0] PumpCode = 2'd2;\n"
    "icp = ctrl_manual ? reg_icp : PumpCode;\n",
])
def test_a_controller_without_one_pump_code_is_refused(text):
    print(f"blocks: controller text of {len(text)} characters without one pump code refused")
    with pytest.raises(ValueError):
        controller_pump_code(text)


def test_every_band_takes_the_one_pump_code():
    print("blocks: the code lines of band 15 carry PUMP_CODE")
    lines = blocks.code_lines({"bias": 0}, 15)
    assert f"ricp0 icp0 {'vcode' if blocks.PUMP_CODE & 1 else '0'} 1k" in lines
    assert f"ricp1 icp1 {'vcode' if blocks.PUMP_CODE & 2 else '0'} 1k" in lines


def test_amp_ok_may_start_low_but_never_fall():
    import numpy as np
    assert blocks.held_high(np.array([0, 0, 1.8, 1.8, 1.8]), 1.8)
    assert not blocks.held_high(np.array([0, 1.8, 1.8, 0, 1.8]), 1.8)
    assert not blocks.held_high(np.zeros(5), 1.8)
    assert not blocks.held_high(np.array([1.8, 1.8, 1.8, 1.8, 0]), 1.8)


def fake_points(monkeypatch, frequencies):
    """Stand in for the loaded tank: each band's frequency at vt_hold, vt_hold at 0.79 V."""
    tried = []

    def point(corner, band, vtune=None, above_hold=None, name=None):
        tried.append(band)
        return {"hertz": frequencies[band], "vt_hold": 0.79}

    monkeypatch.setattr(blocks, "point", point)
    return tried


def test_the_band_choice_keeps_the_nearer_band(monkeypatch):
    frequencies = {band: 5.0e9 + (7.4 - band) * 60e6 for band in range(16)}
    tried = fake_points(monkeypatch, frequencies)
    band, vt_hold, hertz = blocks.choose_band({})
    assert (band, vt_hold) == (7, 0.79)
    assert hertz == frequencies[7]
    assert tried[0] == blocks.BAND_START and len(tried) <= 4


def test_the_band_choice_steps_up_when_the_middle_band_runs_slow(monkeypatch):
    frequencies = {band: 5.0e9 + (11.2 - band) * 60e6 for band in range(16)}
    fake_points(monkeypatch, frequencies)
    assert blocks.choose_band({})[0] == 11


def load_waves(farads, stop=blocks.LOAD_STOP, ripple=2e-3, hertz=5.2e9):
    """Both vtune sources' currents as ngspice gives them, for gates of a given capacitance on the load deck.

    Each copy carries the swing's large current and its onset settling alike, and the step's charge with
    opposite signs, settling with 6 ns.
    """
    step = blocks.LOAD_TIME_STEP
    time = np.arange(0, stop + step / 2, step)
    rise = np.clip((time - blocks.LOAD_STEP_START) / (blocks.LOAD_STEP_STOP - blocks.LOAD_STEP_START), 0, 1)
    tail = 1 - 0.3 * np.exp(-np.maximum(time - blocks.LOAD_STEP_STOP, 0) / 6e-9)
    omega = 2 * np.pi * hertz
    common = ripple / omega * (np.sin(omega * time) + 0.3 * np.sin(2 * omega * time)) - 30e-15 * (1 - np.exp(-time / 3e-9))
    half = farads * blocks.LOAD_SPAN / 2 * rise * tail
    return time, -np.gradient(common - half, time), -np.gradient(common + half, time)


@pytest.mark.parametrize("ripple", [0.0, 2e-3])
def test_step_load(ripple):
    print(f"190 fF reads 190 fF and 380 fF twice that, under {ripple * 1e3:g} mA of swing current in each copy")
    assert blocks.step_load(*load_waves(190e-15, ripple=ripple), 5.2e9) * 1e15 == pytest.approx(190, rel=0.01)
    assert blocks.step_load(*load_waves(380e-15, ripple=ripple), 5.2e9) * 1e15 == pytest.approx(380, rel=0.01)


def test_step_load_refuses_bad_runs():
    time, below, above = load_waves(190e-15)
    print("the copies swapped give a negative load")
    with pytest.raises(MeasureError):
        blocks.step_load(time, above, below, 5.2e9)
    print("a run cut off before the deck's stop")
    with pytest.raises(MeasureError):
        blocks.step_load(*load_waves(190e-15, stop=8e-9), 5.2e9)
    print("currents that do not match the times")
    with pytest.raises(MeasureError):
        blocks.step_load(time, below[:-5], above, 5.2e9)
    print("a current that is not a number")
    broken = above.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        blocks.step_load(time, below, broken, 5.2e9)


def test_load_deck_steps_two_copies_apart_from_one_point():
    print("two banks on one swing, vtune stepped 50 mV below and above 0.773 V, vtrack at vt_hold 0.862 V")
    text = blocks.load_deck({"corner": "ff_cold", "vdd": 1.89, "header": "h.spice", "netlist": "n.spice"},
                            5, 0.773, 0.838, 1.04, 5.256e9, 0.862)
    assert "vbelow vtune_below 0 pwl(0 0.7730 1.000e-10 0.7730 3.000e-10 0.7230)" in text
    assert "vabove vtune_above 0 pwl(0 0.7730 1.000e-10 0.7730 3.000e-10 0.8230)" in text
    assert "xbelow s1 s2 band0 band1 band2 band3 vtune_below vtrack_below vdd 0 bank" in text
    assert "xabove s1 s2 band0 band1 band2 band3 vtune_above vtrack_above vdd 0 bank" in text
    assert "vtrack track_src 0 0.8620" in text
    assert "rtrack_below track_src vtrack_below 10k" in text and "rtrack_above track_src vtrack_above 10k" in text
    assert "vs1 s1 0 sin(0.8380 0.5200 5.256000e+09 0 0 0)" in text and "vband0 band0 0 1.89" in text
    assert "tran 4e-12 1.200000e-08 0 4e-12" in text


def block_parts():
    corner = {"corner": "tt", "vdd": 1.8, "temp": 27.0}
    trim = {"code": 11, "codes": {10: 0.6, 11: 0.65, 9: 0.55}}
    pump = {"icp": {0: (100e-6, 100e-6)}, "filter": {"r_ohm": 2e3, "c1_f": 15e-12, "c2_f": 0.25e-12},
            "c_vtune_f": 40e-15, "vt_low_v": 0.39, "vt_high_v": 1.37, "pfd_window_s": 5e-10, "overlap_s": 4e-10}
    tuning = {"vt_hold_v": 0.79, "curves": {band: [(0.4, 5.2e9 - band * 2e7), (1.4, 5.3e9 - band * 2e7)]
                                            for band in range(16)}}
    return corner, trim, tuning, pump


def test_each_band_carries_its_own_vtune_load():
    import fits

    corner, trim, tuning, pump = block_parts()
    loads = {band: (100 + 5 * band) * 1e-15 for band in range(16)}
    fitted = fits.block_fits(corner, trim, tuning, loads, pump, {}, {})
    print("band 3's whole load is its 115 fF of varactor and the pump's 40 fF")
    assert fitted["c_vtune_by_band"][3] == pytest.approx(155e-15)
    assert fitted["c_vtune_by_band"][15] == pytest.approx(215e-15)
    print("the scalar for the real-number models is band 8's, pump included")
    assert fitted["filter"]["c_vtune_f"] == pytest.approx(180e-15)


@pytest.mark.parametrize("bad", [{band: 1e-13 for band in range(15)}, {**{band: 1e-13 for band in range(16)}, 4: -1e-15},
                                 {**{band: 1e-13 for band in range(16)}, 4: float("nan")}])
def test_missing_or_garbled_band_loads_fail(bad):
    import fits

    corner, trim, tuning, pump = block_parts()
    with pytest.raises(ValueError):
        fits.block_fits(corner, trim, tuning, bad, pump, {}, {})


def test_band_loads_read_each_band_at_its_own_point(monkeypatch):
    seen = []

    def fake_load(corner, band, vtune, state):
        seen.append((band, vtune, corner["folder"].name))
        return state["amplitude"] * 1e-13

    monkeypatch.setattr(blocks, "load_capacitance", fake_load)
    states = {band: {"vtune": 0.7 + band / 100, "amplitude": 1 + band} for band in (2, 0, 1)}
    assert blocks.band_loads({"folder": Path("run")}, states) == pytest.approx({0: 1e-13, 1: 2e-13, 2: 3e-13})
    assert sorted(seen) == [(0, 0.7, "load_b0"), (1, 0.71, "load_b1"), (2, 0.72, "load_b2")]



@pytest.mark.parametrize("vdd, runs", [(1.8, ["drift_1v71", "drift_1v89", "drift_warm"]),
                                       (1.71, ["drift_1v89", "drift_warm"]), (1.89, ["drift_1v71", "drift_warm"])])
def test_drift_probes_reuse_the_nominal_point_at_the_corners_own_supply(monkeypatch, vdd, runs):
    import tank

    print(f"at {vdd} V the probes run {', '.join(runs)}")
    ran = []

    def fake(corner, band, code, name, where):
        ran.append(name)
        return {"hertz": 5e9 - 150e6 * (corner["vdd"] - 1.8) - 0.6e6 * (corner["temp"] - 27)}

    monkeypatch.setattr(tank, "tuning_point", fake)
    corner = {"vdd": vdd, "temp": 27.0, "bias": 11}
    nominal = {"vtune": 0.79, "hertz": 5e9 - 150e6 * (vdd - 1.8), "startup": {}}
    drift, _ = blocks.drift_probes(corner, nominal, 1)
    assert sorted(ran) == runs
    assert drift["supply_drift_hz_per_v"] == pytest.approx(-150e6)
    assert drift["temp_drift_hz_per_c"] == pytest.approx(-0.6e6)


def test_vtune_before_is_the_mean_of_the_cycle_before():
    print("a vtune ramp of 1 V/us with 30 mV of ripple at 2.5 GHz, read over the cycle before 100 ns")
    time = np.arange(0, 120e-9, 10e-12)
    vtune = 0.8 + 1e6 * time + 0.03 * np.sin(2 * np.pi * 2.5e9 * time)
    wave = {"time": time, "vtune": vtune}
    expected = 0.8 + 1e6 * (100e-9 - blocks.PERIOD / 2)
    assert blocks.vtune_before(wave, 100e-9) == pytest.approx(expected, abs=1e-3)
    print("a rise of 20 mV under ripple that reverses the sign of single samples")
    rippled = {"time": time, "vtune": 0.8 + np.where(time > 60e-9, 0.02, 0.0) + 0.03 * np.sign(np.sin(2 * np.pi * time / 4e-9 + 0.3))}
    rise = blocks.vtune_before(rippled, 110e-9) - blocks.vtune_before(rippled, 50e-9)
    assert rise == pytest.approx(0.02, abs=0.006)


def test_vtune_before_without_samples_fails():
    wave = {"time": np.array([0.0, 1e-9]), "vtune": np.array([0.8, 0.8])}
    with pytest.raises(MeasureError):
        blocks.vtune_before(wave, 50e-9)
