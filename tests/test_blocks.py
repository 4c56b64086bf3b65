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


def test_pump_table_matches_the_controller():
    text = (ROOT / "rtl" / "reuna_ctrl.sv").read_text()
    low = int(re.search(r"BandLowPump\s*=\s*4'd(\d+)", text)[1])
    high = int(re.search(r"BandHighPump\s*=\s*4'd(\d+)", text)[1])
    assert (blocks.BAND_LOW_PUMP, blocks.BAND_HIGH_PUMP) == (low, high)


def test_pump_code_rises_with_the_band_code():
    low, high = blocks.BAND_LOW_PUMP, blocks.BAND_HIGH_PUMP
    assert [blocks.pump_code(band) for band in (0, low, low + 1, high - 1, high, 15)] == [0, 0, 1, 1, 2, 2]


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


def load_wave(farads, stop=blocks.LOAD_STOP, step=2e-12):
    """The vtune source's current as ngspice gives it, for gates of a given capacitance on the load deck's ramp."""
    time = np.arange(0, stop + step / 2, step)
    slope = blocks.LOAD_RAMP / (blocks.LOAD_STOP - blocks.LOAD_START)
    ramping = (time >= blocks.LOAD_START) & (time <= blocks.LOAD_STOP)
    swing = 2e-6 * np.sin(2 * np.pi * 4.9e9 * time)
    return time, -(farads * slope * ramping) + swing


def test_ramp_load():
    print("190 fF on the ramp reads 190 fF, and 380 fF twice as much")
    assert blocks.ramp_load(*load_wave(190e-15)) * 1e15 == pytest.approx(190, rel=0.01)
    assert blocks.ramp_load(*load_wave(380e-15)) * 1e15 == pytest.approx(380, rel=0.01)


def test_ramp_load_refuses_bad_runs():
    time, current = load_wave(190e-15)
    print("the current's sign swapped gives a negative load")
    with pytest.raises(MeasureError):
        blocks.ramp_load(time, -current)
    print("a run cut off before the ramp ends")
    with pytest.raises(MeasureError):
        blocks.ramp_load(*load_wave(190e-15, stop=8e-9))
    print("currents that do not match the times")
    with pytest.raises(MeasureError):
        blocks.ramp_load(time, current[:-5])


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

