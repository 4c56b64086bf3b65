"""Tank trim and tuning measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import tank  # noqa: E402
from pll_measure import MeasureError  # noqa: E402

GAIN = 150e6
CENTRE = 5.0e9


POINTS = (0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4)


def line(offset, gain=GAIN, points=POINTS):
    return [(volts, CENTRE + offset + gain * (volts - 0.9)) for volts in points]


def test_rising_edges_of_a_sine():
    time = np.arange(0, 4e-9, 0.5e-12)
    rises = tank.rising_edges(time, np.sin(2 * np.pi * 5.1e9 * time + 0.4))
    assert np.allclose(1 / np.diff(rises), 5.1e9, rtol=1e-4)


def test_a_dead_oscillator_fails():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(MeasureError):
        tank.rising_edges(time, 1e-3 * np.ones_like(time))


def test_amplitude_is_half_the_peak_to_peak():
    time = np.arange(0, 4e-9, 1e-12)
    assert tank.amplitude(time, 0.8 * np.sin(2 * np.pi * 5e9 * time) + 0.3, 1e-9, 3e-9) == pytest.approx(0.8, rel=1e-3)
    with pytest.raises(MeasureError):
        tank.amplitude(time, time, 5e-9, 6e-9)


def test_coverage_and_overlap_in_either_order():
    curves = {0: line(100e6), 1: line(40e6), 2: line(-30e6)}
    low, high = tank.coverage(curves)
    assert low == pytest.approx(CENTRE - 30e6 - 0.5 * GAIN)
    assert high == pytest.approx(CENTRE + 100e6 + 0.5 * GAIN)

    # adjacent spans are 150 MHz wide, so overlaps are 150 - 60 and 150 - 70 MHz
    assert tank.band_overlap(curves) == pytest.approx(80e6)
    assert tank.band_overlap(dict(reversed(list(curves.items())))) == pytest.approx(80e6)
    swapped = {0: line(100e6), 1: line(30e6), 2: line(-30e6)}
    assert tank.band_overlap(swapped) == pytest.approx(80e6)


def test_a_gap_between_bands_is_negative():
    curves = {4: line(200e6), 5: line(0.0)}
    assert tank.band_overlap(curves) == pytest.approx(-50e6)


def test_bands_must_be_adjacent():
    with pytest.raises(MeasureError):
        tank.band_overlap({0: line(0.0), 2: line(-50e6)})


WINDOW = (0.4, 1.4)


def test_fine_range_of_straight_curves_in_either_order():
    print("gains of 150 and 300 MHz/V, vt_hold 0.8 V, window 0.4 to 1.4 V")
    for curves in ({3: line(0.0), 4: line(-40e6, gain=2 * GAIN)}, {3: line(0.0, gain=2 * GAIN), 4: line(-40e6)}):
        found = tank.fine_range(curves, 0.8, WINDOW)
        assert found["below"] == pytest.approx(0.4 * GAIN)
        assert found["above"] == pytest.approx(0.6 * GAIN)
        assert found["smallest"] == pytest.approx(0.4 * GAIN)
        assert found["worst_side"] == "below"
    print("the smaller band is picked whichever key it has")
    assert tank.fine_range({3: line(0.0), 4: line(0.0, gain=2 * GAIN)}, 0.8, WINDOW)["worst_band"] == 3
    assert tank.fine_range({3: line(0.0, gain=2 * GAIN), 4: line(0.0)}, 0.8, WINDOW)["worst_band"] == 4


def test_fine_range_window_ends_on_the_secant():
    print("points every 0.2 V, window 0.45 to 1.25 V: both ends fall between points")
    curve = line(0.0, points=(0.4, 0.6, 0.8, 1.0, 1.2, 1.4))
    found = tank.fine_range({0: curve}, 0.8, (0.45, 1.25))
    assert found["below"] == pytest.approx(0.35 * GAIN)
    assert found["above"] == pytest.approx(0.45 * GAIN)
    print("a bent curve: the end takes the secant, not the line through vt_hold")
    bent = [(0.4, 4.90e9), (0.8, 5.00e9), (1.0, 5.08e9), (1.4, 5.10e9)]
    found = tank.fine_range({0: bent}, 0.8, (0.3, 1.2))
    assert found["above"] == pytest.approx(90e6)
    assert found["below"] == pytest.approx(100e6)


def test_fine_range_clips_the_window_to_the_measured_span():
    curve = line(0.0, points=(0.5, 0.8, 1.1, 1.3))
    found = tank.fine_range({0: curve}, 0.8, (0.39, 1.43))
    assert found["below"] == pytest.approx(0.3 * GAIN)
    assert found["above"] == pytest.approx(0.5 * GAIN)


def test_fine_range_ends_at_the_last_rising_point():
    print("a curve that peaks at 1.2 V and falls to 1.4 V, window up to 1.37 V")
    folded = [(0.4, 4.90e9), (0.8, 4.98e9), (1.0, 5.02e9), (1.2, 5.044e9), (1.3, 5.0441e9), (1.4, 5.0376e9)]
    found = tank.fine_range({7: folded}, 0.8, (0.39, 1.37))
    assert found["above"] == pytest.approx(64.1e6)
    print("the same fold above the window end does not shorten the span")
    assert tank.fine_range({7: folded}, 0.8, (0.39, 1.25))["above"] == pytest.approx(64.05e6)
    print("a fold below vt_hold ends the span below")
    low_fold = [(0.4, 4.95e9), (0.6, 4.94e9), (0.8, 4.98e9), (1.4, 5.05e9)]
    assert tank.fine_range({0: low_fold}, 0.8, WINDOW)["below"] == pytest.approx(40e6)
    print("a falling curve has no fine range on either side")
    assert tank.fine_range({0: line(0.0, gain=-GAIN)}, 0.8, WINDOW)["smallest"] == pytest.approx(0.0)


@pytest.mark.parametrize("vt_hold, window", [(1.6, WINDOW), (0.8, (0.9, 1.3)), (0.8, (1.3, 0.5)),
                                             (0.8, (float("nan"), 1.3)), (float("nan"), WINDOW)])
def test_fine_range_outside_its_window_fails(vt_hold, window):
    with pytest.raises(MeasureError):
        tank.fine_range({0: line(0.0)}, vt_hold, window)


def test_garbled_curves_fail_the_fine_range():
    with pytest.raises(MeasureError):
        tank.fine_range({0: [(0.4, 5e9), (1.4, float("nan"))]}, 0.8, WINDOW)


def test_tuning_peak_is_the_highest_point():
    folded = [(1.4, 5.0376e9), (0.8, 4.98e9), (1.2, 5.0443e9), (1.3, 5.0441e9), (0.4, 4.90e9)]
    peak = tank.tuning_peak(folded)
    assert peak["vtune"] == pytest.approx(1.2) and peak["hertz"] == pytest.approx(5.0443e9)
    assert not peak["at_end"]
    print("a curve still rising at 1.4 V peaks at or above its last point")
    peak = tank.tuning_peak(line(0.0))
    assert peak["vtune"] == pytest.approx(1.4) and peak["at_end"]


@pytest.mark.parametrize("bad", [[], [(0.4, 5e9)], [(0.4, 5e9), (0.5, float("nan"))], [(0.4, 5e9), (0.5, -1.0)]])
def test_garbled_curves_have_no_peak(bad):
    with pytest.raises(MeasureError):
        tank.tuning_peak(bad)


def test_peak_margin_takes_the_lower_peak_in_either_order():
    early = {"vtune": 1.2, "hertz": 5.4e9, "at_end": False}
    late = {"vtune": 1.4, "hertz": 4.6e9, "at_end": True}
    for peaks in ({0: early, 15: late}, {0: late, 15: early}):
        margin, band = tank.peak_margin(peaks, 1.367)
        assert margin == pytest.approx(-0.167)
        assert peaks[band] is early
    assert tank.peak_margin({0: late}, 1.25)[0] == pytest.approx(0.15)


@pytest.mark.parametrize("peaks, vt_high", [({}, 1.3), ({0: {"vtune": 1.2}}, float("nan"))])
def test_garbled_peak_margin_fails(peaks, vt_high):
    with pytest.raises(MeasureError):
        tank.peak_margin(peaks, vt_high)


def test_peak_points_step_from_vt_hold_up_to_1v6():
    print("vt_hold 0.793 V: 1.013 to 1.513 V")
    assert tank.peak_points(0.793) == [("hold", 0.22), ("hold", 0.32), ("hold", 0.42), ("hold", 0.52),
                                       ("hold", 0.62), ("hold", 0.72)]
    print("a point within the clearance of the 1.4 V point is left out")
    assert tank.peak_points(0.875) == [("hold", 0.22), ("hold", 0.32), ("hold", 0.42), ("hold", 0.62),
                                       ("hold", 0.72)]
    print("a point on 1.6 V is kept")
    assert tank.peak_points(0.88)[-1] == ("hold", 0.72)
    with pytest.raises(MeasureError):
        tank.peak_points(float("nan"))


def test_far_peak_points_start_at_the_hold_span_and_keep_1v4():
    print("vt_hold 0.88 V: 1.0 to 1.6 V, 1.4 V among them")
    offsets = [round(0.88 + where[1], 3) for where in tank.peak_points(0.88, first=0, clear=None)]
    assert offsets == [1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6]


def test_far_places_start_no_lower_than_needed():
    print("vt_hold 0.88 V, vt_high 1.435 V: 1.3 to 1.6 V")
    offsets = [round(0.88 + where[1], 3) for where in tank.far_places(0.88, 1.435)]
    assert offsets == [1.3, 1.4, 1.5, 1.6]
    print("a low vt_high keeps every point from vt_hold + 0.12 V")
    assert len(tank.far_places(0.88, 1.0)) == 7
    for vt_high in (1.75, float("nan")):
        with pytest.raises(MeasureError):
            tank.far_places(0.88, vt_high)


def test_the_tank_drives_vtrack_through_10_kohm_from_vt_hold():
    lines = tank.loaded_tank(1.8)
    assert "xbank s1 s2 band0 band1 band2 band3 vtune_pin vtrack vdd 0 bank" in lines
    assert "etrack track_src track_step vt_hold 0 1" in lines
    assert "vtrack_offset track_step 0 0.00000" in lines and "rtrack track_src vtrack 10k" in lines
    print("the DAC's output capacitor holds vtrack")
    assert "ctrack vtrack 0 100p" in lines
    print("an offset moves vtrack from vt_hold")
    assert "vtrack_offset track_step 0 -0.30000" in tank.loaded_tank(1.8, -0.3)


SPAN_TEXT = "* Capacitor bank\n.subckt bank s1 s2\n* tracking span: vt_hold_ref +- 0.40 V\n.ends\n"


def test_tracking_span_reads_its_line(tmp_path):
    path = tmp_path / "bank.sp"
    path.write_text(SPAN_TEXT)
    assert tank.tracking_span(path) == pytest.approx(0.40)
    path.write_text(SPAN_TEXT.replace("0.40", "0.35") + "\r\n")
    assert tank.tracking_span(path) == pytest.approx(0.35)


@pytest.mark.parametrize("text", [
    "* Capacitor bank\n.ends\n",
    SPAN_TEXT.replace("+- 0.40 V", "+- 0.40"),
    SPAN_TEXT.replace("+- 0.40 V", "+- 400 mV"),
    SPAN_TEXT.replace("+- 0.40 V", "+- -0.40 V"),
    SPAN_TEXT.replace("+- 0.40 V", "+- 0 V"),
    SPAN_TEXT.replace("vt_hold_ref", "vt_hold"),
    SPAN_TEXT.replace("+- 0.40 V", "+- 0.40 V or so"),
    SPAN_TEXT.replace("+- 0.40 V", "+- 4.0 V"),
    SPAN_TEXT + "* tracking span: vt_hold_ref +- 0.30 V\n",
])
def test_a_missing_or_garbled_tracking_span_fails(tmp_path, text):
    path = tmp_path / "bank.sp"
    path.write_text(text)
    with pytest.raises(MeasureError):
        tank.tracking_span(path)


def test_a_missing_bank_netlist_has_no_span(tmp_path):
    with pytest.raises(MeasureError):
        tank.tracking_span(tmp_path / "bank.sp")


def test_track_offsets_spread_evenly_through_zero():
    assert tank.track_offsets(0.4) == pytest.approx([-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4])
    assert 0.0 in tank.track_offsets(0.35)
    for span, count in ((0.0, 9), (float("nan"), 9), (0.4, 8), (0.4, 1)):
        with pytest.raises(MeasureError):
            tank.track_offsets(span, count)


def test_track_figures_of_a_known_curve():
    print("600 MHz/V below vt_hold_ref and 900 MHz/V above it over +-0.4 V: 240 and 360 MHz")
    curve = [(offset, CENTRE + (600e6 if offset < 0 else 900e6) * offset) for offset in tank.track_offsets(0.4)]
    found = tank.track_figures(curve, 0.4)
    assert found["low_hz"] == pytest.approx(240e6)
    assert found["high_hz"] == pytest.approx(360e6)
    assert found["range_hz"] == pytest.approx(240e6)
    print("the same curve mirrored: the smaller side is now above")
    mirrored = [(offset, CENTRE + (900e6 if offset < 0 else 600e6) * offset) for offset in tank.track_offsets(0.4)]
    assert tank.track_figures(mirrored, 0.4)["range_hz"] == pytest.approx(240e6)
    assert tank.track_figures(mirrored, 0.4)["high_hz"] == pytest.approx(240e6)


def test_a_falling_tracking_curve_gives_a_negative_range():
    curve = [(offset, CENTRE - 600e6 * offset) for offset in tank.track_offsets(0.4)]
    found = tank.track_figures(curve, 0.4)
    assert found["low_hz"] == pytest.approx(-240e6) and found["range_hz"] == pytest.approx(-240e6)


@pytest.mark.parametrize("curve, span", [
    ([(-0.4, 4.8e9), (0.4, 5.2e9)], 0.4),
    ([(-0.4, 4.8e9), (0.0, 5.0e9), (0.4, 5.2e9)], 0.3),
    ([(-0.4, 4.8e9), (0.0, 5.0e9), (0.0, 5.0e9), (0.4, 5.2e9)], 0.4),
    ([(-0.4, 4.8e9), (0.0, float("nan")), (0.4, 5.2e9)], 0.4),
    ([(-0.4, 0.0), (0.0, 5.0e9), (0.4, 5.2e9)], 0.4),
    ([(-0.4, 4.8e9), (0.0, 5.0e9), (0.4, 5.2e9)], float("nan")),
])
def test_garbled_tracking_curves_fail(curve, span):
    with pytest.raises(MeasureError):
        tank.track_figures(curve, span)


def test_lower_margin_in_either_order():
    for margins in ({"the trimmed code": 0.18, "the far end": 0.06}, {"the far end": 0.06, "the trimmed code": 0.18}):
        assert tank.lower_margin(margins) == (pytest.approx(0.06), "the far end")
    assert tank.lower_margin({"the trimmed code": -0.2, "the far end": 0.1}) == (pytest.approx(-0.2),
                                                                                   "the trimmed code")


@pytest.mark.parametrize("margins", [{}, {"the far end": float("nan")}, {"a": 0.1, "b": float("inf")}])
def test_garbled_margins_fail(margins):
    with pytest.raises(MeasureError):
        tank.lower_margin(margins)


@pytest.mark.parametrize("vdd, temp, far_vdd, far_temp", [
    (1.8, 27.0, 1.89, 67.0), (1.71, 125.0, 1.89, 85.0), (1.89, -40.0, 1.71, 0.0)])
def test_far_end_takes_the_other_supply_and_40_degrees_toward_mid_range(vdd, temp, far_vdd, far_temp):
    corner = {"corner": "c", "vdd": vdd, "temp": temp, "folder": "/run", "operating": {"vt_hold": 0.8}}
    far = tank.far_end(corner)
    assert far["vdd"] == far_vdd and far["temp"] == far_temp
    assert far["operating"] is None and str(far["folder"]) == "/run/far_end"
    assert corner["vdd"] == vdd and corner["operating"]


def test_far_vt_high_moves_with_vt_hold_and_the_supply_step():
    # 1.17 V at vt_hold 0.87 V and 1.71 V carries its 0.015 V offset to vt_hold 0.80 V at 1.89 V
    assert tank.far_vt_high(1.17, 0.87, 1.71, 0.80, 1.89) == pytest.approx(1.17 - 0.07 + 0.03)
    assert tank.far_vt_high(1.10, 0.80, 1.89, 0.87, 1.71) == pytest.approx(1.10 + 0.07 - 0.03)
    with pytest.raises(MeasureError):
        tank.far_vt_high(float("nan"), 0.8, 1.8, 0.8, 1.89)
    with pytest.raises(MeasureError):
        tank.far_vt_high(1.1, 0.8, 1.8, -0.1, 1.89)


def test_bank_dnl_is_the_worst_share_of_the_neighbours_mean():
    print("steps 40, 60, 40, 40 MHz: the step from code 1 is 0.5 off its neighbours' mean")
    steps = {0: 40e6, 1: 60e6, 2: 40e6, 3: 40e6}
    assert tank.bank_dnl(steps) == (pytest.approx(0.5), 1)
    print("the same steps in the reverse order of codes")
    assert tank.bank_dnl({0: 40e6, 1: 40e6, 2: 60e6, 3: 40e6}) == (pytest.approx(0.5), 2)
    print("an end step takes its one neighbour: 30 against 60 is 0.5")
    assert tank.bank_dnl({4: 30e6, 5: 60e6, 6: 60e6, 7: 60e6}) == (pytest.approx(0.5), 4)
    print("a step of the wrong sign")
    assert tank.bank_dnl({0: 40e6, 1: -40e6, 2: 40e6})[0] == pytest.approx(2.0)


@pytest.mark.parametrize("bad", [{}, {0: 40e6}, {0: 40e6, 2: 40e6}, {0: 40e6, 1: float("nan")},
                                 {0: 40e6, 1: 0.0}])
def test_garbled_steps_fail_the_dnl(bad):
    with pytest.raises(MeasureError):
        tank.bank_dnl(bad)


def test_window_figures_print_the_peak_margin_and_fine_range(capsys):
    tuning = {"curves": {0: line(60e6), 1: line(0.0)}, "vt_hold_v": 0.8,
              "peaks": {0: {"vtune": 1.2, "hertz": 5.2e9, "at_end": False},
                        15: {"vtune": 1.4, "hertz": 4.6e9, "at_end": True}}}
    figures = tank.window_figures(tuning, 0.45, 1.3)
    assert figures["tuning_peak_margin_v"] == pytest.approx(-0.1)
    assert figures["fine_below_mhz"] == pytest.approx(0.35 * GAIN / 1e6)
    assert figures["fine_above_mhz"] == pytest.approx(0.5 * GAIN / 1e6)
    assert figures["fine_range_mhz"] == pytest.approx(0.35 * GAIN / 1e6)
    assert "at or above 1.400 V" in capsys.readouterr().out


def test_window_figures_take_the_smaller_of_the_trimmed_and_far_margins(capsys):
    tuning = {"curves": {0: line(60e6), 1: line(0.0)}, "vt_hold_v": 0.8,
              "peaks": {0: {"vtune": 1.5, "hertz": 5.2e9, "at_end": False},
                        15: {"vtune": 1.6, "hertz": 4.6e9, "at_end": True}}}
    print("trimmed margin 0.2 V; the far end at 1.89 V from 1.71 V, vt_hold 0.80 to 0.85 V, lifts vt_high 1.3 to 1.38 V")
    far = {"band": 0, "vdd": 1.89, "vt_high": tank.far_vt_high(1.3, 0.8, 1.71, 0.85, 1.89),
           "peak": {"vtune": 1.5, "hertz": 5.1e9, "at_end": False}}
    figures = tank.window_figures(tuning, 0.45, 1.3, far)
    assert figures["tuning_peak_margin_trim_v"] == pytest.approx(0.2)
    assert figures["tuning_peak_margin_far_v"] == pytest.approx(1.5 - 1.38)
    assert figures["tuning_peak_margin_v"] == pytest.approx(1.5 - 1.38)
    assert "at the far end" in capsys.readouterr().out
    print("a far end that peaks higher leaves the trimmed margin")
    far["peak"]["vtune"] = 1.7
    assert tank.window_figures(tuning, 0.45, 1.3, far)["tuning_peak_margin_v"] == pytest.approx(0.2)


def test_gain_window_picks_both_ends_in_either_order():
    steep = line(0.0, gain=3 * GAIN)
    shallow = line(10e6, gain=GAIN)
    for curves in ({0: steep, 1: shallow}, {0: shallow, 1: steep}):
        slowest, fastest = tank.gain_window(curves, 0.9)
        assert slowest == pytest.approx(GAIN)
        assert fastest == pytest.approx(3 * GAIN)


@pytest.mark.parametrize("bad", [{}, {0: []}, {0: [(0.4, 5e9)]}, {0: [(0.4, 5e9), (0.5, float("nan"))]},
                                 {0: [(0.4, 5e9), (0.5, -1.0)]}])
def test_garbled_curves_fail(bad):
    with pytest.raises(MeasureError):
        tank.coverage(bad)


@pytest.mark.parametrize("threshold, chosen", [(13, 14), (0, 1), (1, 2), (31, 31)])
def test_trim_search_matches_the_controller(monkeypatch, threshold, chosen):
    tried = []

    def fake_run(corner, code):
        tried.append(code)
        return 0.03 * code, code >= threshold, 0.8

    monkeypatch.setattr(tank, "trim_run", fake_run)
    found = tank.trim({"corner": "test"})
    assert found["code"] == chosen
    assert len(tried) <= 8


def test_trim_without_a_passing_code_fails(monkeypatch):
    monkeypatch.setattr(tank, "trim_run", lambda corner, code: (0.1, False, 0.8))
    with pytest.raises(MeasureError):
        tank.trim({"corner": "test"})


@pytest.mark.parametrize("threshold, expected, runs", [(13, 13, 2), (0, 0, 1)])
def test_trim_bracket_takes_two_runs(monkeypatch, threshold, expected, runs):
    tried = []

    def fake_run(corner, code):
        tried.append(code)
        return 0.03 * code, code >= threshold, 0.8

    monkeypatch.setattr(tank, "trim_run", fake_run)
    found = tank.trim({"corner": "test"}, expected)
    assert found["bracketed"]
    assert (found["lowest"], found["code"]) == (threshold, threshold + 1)
    assert sorted(tried) == sorted({expected, max(expected - 1, 0)})
    assert len(tried) == runs


@pytest.mark.parametrize("threshold, expected", [(13, 15), (15, 13), (0, 1), (1, 0)])
def test_a_failed_bracket_falls_back_to_the_search(monkeypatch, threshold, expected):
    monkeypatch.setattr(tank, "trim_run", lambda corner, code: (0.03 * code, code >= threshold, 0.8))
    found = tank.trim({"corner": "test"}, expected)
    assert not found["bracketed"]
    assert found["lowest"] == threshold


def test_the_corner_names_its_expected_code(monkeypatch):
    tried = []
    expected = tank.EXPECTED_LOWEST["ss_hot"]
    monkeypatch.setattr(tank, "trim_run",
                        lambda corner, code: tried.append(code) or (0.03 * code, code >= expected, 0.8))
    assert tank.trim({"corner": "ss_hot"})["code"] == expected + 1
    assert sorted(tried) == [expected - 1, expected]


def static_wave(hertz=5.0e9, swing=0.8, span=16e-9, step=2e-12):
    time = np.arange(0, span, step)
    envelope = swing * np.minimum(1.0, time / 2e-9)
    differential = envelope * np.sin(2 * np.pi * hertz * time)
    return {"time": time, "s1": 1.0 + differential / 2, "s2": 1.0 - differential / 2,
            "vtune": np.full(time.size, 0.79), "vt_hold": np.full(time.size, 0.79)}


@pytest.mark.parametrize("hertz", [4.6e9, 5.3e9])
def test_static_figures_read_the_settled_cycle(hertz):
    found = tank.static_figures(static_wave(hertz))
    assert found["hertz"] == pytest.approx(hertz, rel=1e-4)
    assert found["amplitude"] == pytest.approx(0.8, rel=0.01)
    assert found["common"] == pytest.approx(1.0, abs=0.01)
    assert 0.5e-9 < found["startup"]["osc_start_s"] < 1.5e-9


def test_a_static_point_that_never_started_fails():
    wave = static_wave(swing=0.0)
    with pytest.raises(MeasureError):
        tank.static_figures(wave)


def test_a_static_point_needs_one_vtune():
    with pytest.raises(ValueError):
        tank.static_point({"vdd": 1.8}, 8, 10, "both", vtune=0.8, above_hold=0.0)


def test_code_sources_step_each_bit():
    lines = tank.code_sources("b", 2, [(0.0, 1), (5e-9, 2)], 1.8)
    assert lines[0].startswith("vb0 b0_src 0 pwl(0.0000e+00 1.8 5.0000e-09 1.8 5.1000e-09 0)")
    assert lines[2].startswith("vb1 b1_src 0 pwl(0.0000e+00 0 5.0000e-09 0 5.1000e-09 1.8)")
    assert lines[1] == "rb0 b0_src b0 1k"


def settling_wave(final=4.9e9, creep=10e6, constant=2e-9, span=10e-9, step=1e-12):
    """An oscillation whose frequency creeps up to its final value with one time constant."""
    time = np.arange(0, span, step)
    hertz = final - creep * np.exp(-time / constant)
    return time, np.sin(2 * np.pi * np.cumsum(hertz) * step)


def test_settled_frequency_is_the_end_of_the_tail():
    print("a 10 MHz creep with a 2 ns constant, read from 4 ns of a 10 ns run")
    time, value = settling_wave()
    assert tank.settled_frequency(time, value, 4e-9) == pytest.approx(4.9e9, abs=0.1e6)
    print("the plain mean over the same span lies short of it")
    rises = tank.rising_edges(time, value)
    rises = rises[rises >= 4e-9]
    assert (rises.size - 1) / (rises[-1] - rises[0]) < 4.9e9 - 0.3e6
    print("a tail falling from above")
    time, value = settling_wave(creep=-10e6)
    assert tank.settled_frequency(time, value, 4e-9) == pytest.approx(4.9e9, abs=0.1e6)


def test_settled_frequency_of_a_steady_tone():
    time = np.arange(0, 10e-9, 1e-12)
    value = np.sin(2 * np.pi * 5.2e9 * time)
    assert tank.settled_frequency(time, value, 4e-9) == pytest.approx(5.2e9, abs=0.05e6)


def test_an_unsettled_or_short_oscillation_fails():
    print("a creep of 200 MHz that has not ended")
    time, value = settling_wave(creep=200e6, constant=6e-9)
    with pytest.raises(MeasureError):
        tank.settled_frequency(time, value, 4e-9)
    print("too few cycles after the read start")
    time, value = settling_wave()
    with pytest.raises(MeasureError):
        tank.settled_frequency(time, value, 9e-9)
    print("no oscillation")
    with pytest.raises(MeasureError):
        tank.settled_frequency(time, np.zeros_like(time), 4e-9)


def creeping_point(stop, creep):
    """A static point's waveform whose frequency creeps by creep Hz with a 3 ns constant."""
    time, value = settling_wave(final=5.0e9, creep=creep, constant=3e-9, span=stop)
    return {"time": time, "s1": 1.0 + value / 2, "s2": 1.0 - value / 2, "vtune": np.full(time.size, 0.86),
            "vt_hold": np.full(time.size, 0.86), "vtrack": np.full(time.size, 0.86)}


@pytest.mark.parametrize("place", [{"above_hold": 0.12}, {"vtune": 0.4}])
def test_an_unsettled_point_runs_once_more_twice_as_long(monkeypatch, place):
    runs = []

    def fake(corner, name, text, names):
        stop = float(next(line for line in text.splitlines() if line.startswith("tran")).split()[2])
        runs.append((name, stop))
        return creeping_point(stop, 400e6 if len(runs) == 1 else 20e6)

    monkeypatch.setattr(tank, "simulate", fake)
    seed = {"vt_hold": 0.86, "nodeset": "/run/nodeset.spice", "vdd": 1.8, "temp": 27.0, "bias_code": 11}
    corner = {"corner": "tt", "header": "h.spice", "netlist": "n.spice", "vdd": 1.8, "temp": 27.0, "operating": seed}
    print("a 400 MHz creep is refused after 12 ns, and the second run of 24 ns reads from 12 ns")
    found = tank.static_point(corner, 0, 11, "probe", tail=True, stop=tank.TUNING_STOP, read_from=tank.TUNING_READ,
                              **place)
    assert runs == [("probe", pytest.approx(12e-9)), ("probe_long", pytest.approx(24e-9))]
    assert found["hertz"] == pytest.approx(5.0e9, abs=0.5e6)


def test_a_point_unsettled_twice_fails(monkeypatch):
    runs = []

    def fake(corner, name, text, names):
        stop = float(next(line for line in text.splitlines() if line.startswith("tran")).split()[2])
        runs.append(name)
        return creeping_point(stop, 20e9 if len(runs) == 1 else 2e9)

    monkeypatch.setattr(tank, "simulate", fake)
    seed = {"vt_hold": 0.86, "nodeset": "/run/nodeset.spice", "vdd": 1.8, "temp": 27.0, "bias_code": 11}
    corner = {"corner": "tt", "header": "h.spice", "netlist": "n.spice", "vdd": 1.8, "temp": 27.0, "operating": seed}
    with pytest.raises(tank.Unsettled):
        tank.static_point(corner, 0, 11, "probe", tail=True, stop=tank.TUNING_STOP, read_from=tank.TUNING_READ,
                          vtune=0.4)
    assert runs == ["probe", "probe_long"]


def test_tuning_points_hold_both_ends_and_vt_hold():
    points = tank.tuning_points()
    assert points[0] == tank.VTUNE_LOW and points[-1] == tank.VTUNE_HIGH
    assert [where for where in points if isinstance(where, tuple)] == [("hold", -0.12), ("hold", 0.0), ("hold", 0.12)]


def test_hold_steps_are_signed():
    print("codes 0 to 3 at 5.2, 5.1, 5.12 and 4.9 GHz")
    steps = tank.hold_steps({0: 5.2e9, 1: 5.1e9, 2: 5.12e9, 3: 4.9e9})
    assert steps == pytest.approx({0: 100e6, 1: -20e6, 2: 220e6})
    assert tank.hold_steps({1: 5.1e9, 0: 5.2e9}) == pytest.approx({0: 100e6})


@pytest.mark.parametrize("bad", [{}, {0: 5e9}, {0: 5e9, 2: 4.9e9}, {0: 5e9, 1: float("nan")}, {0: 5e9, 1: -1.0}])
def test_garbled_hold_frequencies_fail(bad):
    with pytest.raises(MeasureError):
        tank.hold_steps(bad)


def test_search_residual_is_half_the_largest_step_and_a_count():
    assert tank.COUNT_HZ == pytest.approx(26.04e6, abs=0.01e6)
    print("steps of 60 and 100 MHz in either order")
    for steps in ({0: 60e6, 1: 100e6}, {0: 100e6, 1: 60e6}):
        low, high = tank.search_residual(steps)
        assert (low, high) == pytest.approx((-(50e6 + tank.COUNT_HZ), 50e6 + tank.COUNT_HZ))
    print("a step of the wrong sign still spaces the codes")
    assert tank.search_residual({0: -100e6, 1: 60e6})[1] == pytest.approx(50e6 + tank.COUNT_HZ)


@pytest.mark.parametrize("bad", [{}, {0: float("nan")}])
def test_garbled_steps_fail(bad):
    with pytest.raises(MeasureError):
        tank.search_residual(bad)


@pytest.mark.parametrize("order", [1, -1])
def test_confirmation_takes_the_two_smallest_swings_and_the_largest_magnitude(monkeypatch, order):
    shifts = {3: 0.05e6, 12: -0.15e6}
    points = [(3, ("hold", 0.0), {"amplitude": 0.5, "hertz": 5.0e9}),
              (7, 0.4, {"amplitude": 0.9, "hertz": 5.1e9}),
              (12, 1.4, {"amplitude": 0.45, "hertz": 4.8e9})][::order]

    names = []

    def fake_point(corner, band, bias_code, name, where, stop, read_from, tail):
        assert stop == tank.CONFIRM_STOP and not tail
        names.append(name)
        short = next(point for owner, _, point in points if owner == band)
        return {"hertz": short["hertz"] + shifts[band]}

    monkeypatch.setattr(tank, "tuning_point", fake_point)
    assert tank.confirm({}, 10, points) == pytest.approx(0.15e6)
    assert len(set(names)) == 2


def test_two_confirmations_in_one_band_run_apart(monkeypatch):
    points = [(15, 0.4, {"amplitude": 0.64, "hertz": 4.55e9}), (15, ("hold", -0.12), {"amplitude": 0.65, "hertz": 4.6e9})]
    names = []
    monkeypatch.setattr(tank, "tuning_point", lambda *args: names.append(args[3]) or {"hertz": 4.6e9})
    tank.confirm({}, 10, points)
    assert len(set(names)) == 2


def test_read_nodes_keeps_voltages_and_drops_branches(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("vt_hold = 7.7249803398e-01\nxbank.line3 = 9.45e-01\nvdd#branch = -6.29e-03\n"
                    "m.xbank.x25.msky130_fd_pr__pfet_01v8_lvt#sbody = 1.89e+00\n")
    nodes = tank.read_nodes(path)
    assert nodes == {"vt_hold": pytest.approx(0.77249803398), "xbank.line3": pytest.approx(0.945)}


@pytest.mark.parametrize("text", ["vt_hold = 0.77\ns1 = nan\n", "vt_hold = 0.77\ns1 0.8\n", "vt_hold = 0.77\ns1 = 0.8 V\n",
                                  "s1 = 0.8\n", ""])
def test_garbled_or_partial_nodes_fail(tmp_path, text):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        tank.read_nodes(path)
    with pytest.raises(MeasureError):
        tank.read_nodes(tmp_path / "missing.txt")


def test_nodeset_leaves_out_what_the_point_sets():
    nodes = {"vt_hold": 0.7725, "s1": 0.838, "da": 0.112, "db": 0.112, "vtune": 0.8, "vtune_pin": 0.8, "vt_src": 0.8,
             "band3": 1.89, "band3_src": 1.89, "b4_src": 0.0, "b0": 1.89, "xbank.line3": 0.0, "bias_node": 0.5}
    text = " ".join(tank.nodeset_lines(nodes))
    assert text.startswith(".nodeset ")
    for name in ("vt_hold", "s1", "xbank.line3", "bias_node"):
        assert f"v({name})=" in text
    for name in ("da", "db", "vtune", "vtune_pin", "vt_src", "band3", "band3_src", "b4_src", "b0"):
        assert f"v({name})=" not in text
    assert "v(vt_hold)=0.7725" in text
    with pytest.raises(MeasureError):
        tank.nodeset_lines({"vtune": 0.8, "da": 0.1})


def test_a_long_nodeset_continues_on_short_lines():
    lines = tank.nodeset_lines({f"xdiv16.x{index}.n1": 0.9 for index in range(200)})
    assert len(lines) > 10 and all(len(line) <= 240 for line in lines)
    assert all(line.startswith("+") for line in lines[1:])


def test_a_seed_serves_only_its_own_supply_temperature_and_code():
    seed = {"vt_hold": 0.79, "nodeset": "nodeset.spice", "vdd": 1.8, "temp": 27.0, "bias_code": 11}
    corner = {"vdd": 1.8, "temp": 27.0, "operating": seed}
    assert tank.seed_for(corner, 11) is seed
    assert tank.seed_for(corner, 12) is None
    assert tank.seed_for(dict(corner, vdd=1.71), 11) is None
    assert tank.seed_for(dict(corner, temp=67.0), 11) is None
    assert tank.seed_for({"vdd": 1.8, "temp": 27.0}, 11) is None


def test_a_seeded_hold_point_runs_at_the_seeds_vt_hold(monkeypatch):
    decks = []

    def fake(corner, name, text, names):
        decks.append(text)
        raise MeasureError("stop after the deck")

    monkeypatch.setattr(tank, "simulate", fake)
    seed = {"vt_hold": 0.7915, "nodeset": "/run/nodeset.spice", "vdd": 1.8, "temp": 27.0, "bias_code": 11}
    corner = {"corner": "tt", "header": "h.spice", "netlist": "n.spice", "vdd": 1.8, "temp": 27.0, "operating": seed}
    for place in ({"above_hold": -0.12}, {"vtune": 0.4}):
        with pytest.raises(MeasureError):
            tank.static_point(corner, 3, 11, "probe", **place)
    seeded_hold, seeded_low = decks
    assert "vvt vt_src 0 0.67150" in seeded_hold and "alter vvt" not in seeded_hold
    assert ".include /run/nodeset.spice" in seeded_hold and ".include /run/nodeset.spice" in seeded_low
    assert "vvt vt_src 0 0.40000" in seeded_low

    # without a seed of its own the point finds vt_hold at its own operating point
    with pytest.raises(MeasureError):
        tank.static_point(dict(corner, vdd=1.71), 3, 11, "probe", above_hold=0.12)
    assert "let wanted = held + 0.12000" in decks[-1] and "nodeset" not in decks[-1]
