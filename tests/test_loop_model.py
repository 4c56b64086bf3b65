"""Loop dynamics tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop as model  # noqa: E402


def plain(kvco=160e6, resistor=16e3, delay=0.0):
    """The loop without C2 and without delay has closed forms."""
    return model.Loop(kvco=kvco, resistor=resistor, c2=1e-30, delay=delay)


def natural(loop):
    gain = loop.icp * loop.kvco / loop.divide
    omega = math.sqrt(gain / loop.c1)
    return omega, loop.resistor * loop.c1 * omega / 2


def test_bandwidth_matches_second_order_formula():
    loop = plain()
    omega, zeta = natural(loop)
    term = 1 + 2 * zeta ** 2
    expected = omega * math.sqrt(term + math.sqrt(term ** 2 + 1)) / (2 * math.pi)
    assert model.bandwidth(loop) == pytest.approx(expected, rel=1e-3)


def test_phase_margin_matches_zero_angle():
    loop = plain()
    crossing = model.crossover(loop)
    expected = math.degrees(math.atan(2 * math.pi * crossing * loop.resistor * loop.c1))
    assert model.phase_margin(loop) == pytest.approx(expected, abs=0.01)


def test_delay_takes_its_angle_from_the_margin():
    without = plain()
    delayed = plain(delay=3.2e-9)
    crossing = model.crossover(delayed)
    assert model.crossover(without) == pytest.approx(crossing, rel=1e-9)
    assert model.phase_margin(without) - model.phase_margin(delayed) == pytest.approx(360 * crossing * 3.2e-9, abs=0.01)


def test_bandwidth_follows_gain():
    low, high = model.Loop(kvco=100e6), model.Loop(kvco=200e6)
    assert model.bandwidth(high) > 1.5 * model.bandwidth(low)
    assert model.bandwidth(model.Loop(kvco=160e6)) == pytest.approx(3.53e6, rel=0.02)


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        model.crossover(model.Loop(kvco=1e-3))


# band rows

NETWORK = {"r_ohm": 16e3, "c1_f": 15e-12, "c2_f": 0.25e-12, "c_vtune_f": 0.2e-12}
VTUNES = [0.4 + 0.05 * step for step in range(21)]


def line(slope, at_hold, hold=0.9):
    """A straight tuning curve through a frequency at vt_hold."""
    return [(vtune, at_hold + slope * (vtune - hold)) for vtune in VTUNES]


def rows(tuning, icp=100e-6, hold=0.9):
    return model.band_rows(tuning, icp, NETWORK, hold)


def points(result, band):
    return {row["point"]: row for row in result["table"] if row["band"] == band}


def test_straight_line_gives_its_slope():
    print("band rows: a straight line of 160 MHz/V")
    result = rows({4: line(160e6, 4.98e9)})
    found = points(result, 4)
    for row in found.values():
        assert row["kvco_hz_per_v"] == pytest.approx(160e6, rel=1e-9)
        assert row["reached"]
    assert found["lock"]["vtune_v"] == pytest.approx(0.9 + 20e6 / 160e6, abs=1e-6)
    assert found["residual_low"]["vtune_v"] == pytest.approx(0.9 - 41e6 / 160e6, abs=1e-6)
    assert found["residual_high"]["vtune_v"] == pytest.approx(0.9 + 52e6 / 160e6, abs=1e-6)
    single = model.Loop(icp=100e-6, kvco=160e6, c2=0.45e-12)
    assert result["model_bandwidth_min_mhz"] == pytest.approx(model.bandwidth(single) / 1e6, rel=1e-6)
    assert result["model_phase_margin_deg"] == pytest.approx(model.phase_margin(single), abs=1e-6)


def test_falling_curve_fails_every_point():
    print("band rows: a falling curve lies on a fold at every point")
    result = rows({2: line(-160e6, 5.02e9)})
    found = points(result, 2)
    assert found["lock"]["kvco_hz_per_v"] == pytest.approx(-160e6, rel=1e-9)
    for row in found.values():
        assert row["fold"]
        assert row["bandwidth_hz"] == 0 and row["phase_margin_deg"] == 0
    assert result["model_bandwidth_min_mhz"] == 0 and result["model_phase_margin_deg"] == 0
    assert result["parts"]["lock"]["folds"] == 3
    printed = []
    model.print_rows(result, out=printed.append)
    assert any("fold, gain -160.0 MHz/V" in text for text in printed)


def test_zero_gain_fails_the_point():
    print("band rows: a peak at mid-range gives zero gain there")
    middle = (0.4 + 1.4) / 2
    peak = [(vtune, 5.0e9 - 200e6 * (vtune - middle) ** 2) for vtune in (0.4, 0.65, middle, 1.15, 1.4)]
    found = points(rows({6: peak}, hold=0.7), 6)
    assert found["mid"]["kvco_hz_per_v"] == 0
    assert found["mid"]["fold"]
    assert found["mid"]["bandwidth_hz"] == 0 and found["mid"]["phase_margin_deg"] == 0


def test_fold_beside_a_stable_band():
    print("band rows: one folded band sets the worst whatever the order")
    for bands in ((1, 2), (2, 1)):
        tuning = {bands[0]: line(160e6, 4.98e9), bands[1]: line(-160e6, 5.02e9)}
        result = rows(tuning)
        assert result["parts"]["lock"]["narrowest"]["band"] == bands[1]
        assert result["parts"]["lock"]["least_margin"]["band"] == bands[1]
        assert result["model_bandwidth_max_mhz"] > 1.5


def test_loop_refuses_a_gain_that_is_not_positive():
    print("loop: zero and negative gains refused")
    for kvco in (0.0, -40e6):
        with pytest.raises(ValueError):
            model.Loop(kvco=kvco)


def test_slope_of_a_parabola():
    print("band rows: Kvco of a parabola at its lock point")
    curve = [(vtune, 4.9e9 + 100e6 * vtune + 50e6 * vtune ** 2) for vtune in VTUNES]
    found = points(rows({7: curve}), 7)
    vtune = found["lock"]["vtune_v"]
    assert 4.9e9 + 100e6 * vtune + 50e6 * vtune ** 2 == pytest.approx(5.0e9, abs=1e5)
    assert found["lock"]["kvco_hz_per_v"] == pytest.approx(100e6 + 100e6 * vtune, rel=2e-3)


def test_double_gain_widens_the_loop():
    print("band rows: twice the Kvco in one band")
    result = rows({0: line(100e6, 5.0e9), 1: line(200e6, 5.0e9)})
    low = points(result, 0)["lock"]["bandwidth_hz"]
    high = points(result, 1)["lock"]["bandwidth_hz"]
    assert high > 1.6 * low
    assert result["model_bandwidth_min_mhz"] == pytest.approx(low / 1e6)
    assert result["model_bandwidth_max_mhz"] == pytest.approx(high / 1e6)


@pytest.mark.parametrize("order", [(100e6, 200e6), (200e6, 100e6)])
def test_worst_band_in_either_order(order):
    print(f"band rows: worst band with slopes {order[0] / 1e6:.0f} and {order[1] / 1e6:.0f} MHz/V")
    result = rows({5: line(order[0], 5.0e9), 6: line(order[1], 5.0e9)})
    lock = result["parts"]["lock"]
    shallow = 5 if order[0] < order[1] else 6
    steep = 11 - shallow
    assert lock["narrowest"]["band"] == shallow
    assert lock["widest"]["band"] == steep
    assert lock["least_margin"]["band"] == shallow
    assert result["model_phase_margin_deg"] == pytest.approx(points(result, shallow)["lock"]["phase_margin_deg"])


def test_kvco_peak_inside_the_residual_is_found():
    print("band rows: a steep stretch near the upper residual end")
    curve = [(vtune, 4.98e9 + 150e6 * (vtune - 0.9) + (150e6 * (vtune - 1.1) if vtune > 1.1 else 0.0))
             for vtune in VTUNES]
    result = rows({3: curve})
    found = points(result, 3)
    assert found["residual_high"]["kvco_hz_per_v"] > 250e6
    assert result["model_bandwidth_max_mhz"] == pytest.approx(found["residual_high"]["bandwidth_hz"] / 1e6)


def test_mid_range_covers_bands_that_miss_the_target():
    print("band rows: a band far from the target is judged at mid-range only")
    result = rows({0: line(160e6, 5.0e9), 9: line(40e6, 4.6e9)})
    assert set(points(result, 9)) == {"mid"}
    assert result["parts"]["mid"]["narrowest"]["band"] == 9
    assert result["model_bandwidth_min_mhz"] == pytest.approx(result["parts"]["mid"]["bandwidth_min_mhz"])
    assert result["parts"]["lock"]["bandwidth_min_mhz"] > result["model_bandwidth_min_mhz"]


def test_residual_beyond_the_window_is_flagged():
    print("band rows: a residual end outside the fine range")
    result = rows({1: line(50e6, 5.0e9)})
    found = points(result, 1)
    assert not found["residual_high"]["reached"]
    assert found["residual_high"]["vtune_v"] == pytest.approx(1.4)
    assert not found["residual_low"]["reached"]
    assert found["residual_low"]["vtune_v"] == pytest.approx(0.4)


def test_window_option():
    print("band rows: a narrower window moves mid-range and the rails")
    result = model.band_rows({1: line(50e6, 5.0e9)}, 100e-6, NETWORK, 0.9, window=(0.5, 1.2))
    found = points(result, 1)
    assert found["mid"]["vtune_v"] == pytest.approx(0.85)
    assert found["residual_high"]["vtune_v"] == pytest.approx(1.2)
    assert found["residual_low"]["vtune_v"] == pytest.approx(0.5)
    assert result["clipped"] == {}
    for window in ((1.2, 0.5), (-0.1, 1.2), (0.5, 2.0), (0.5, float("nan"))):
        with pytest.raises(ValueError):
            model.band_rows({1: line(50e6, 5.0e9)}, 100e-6, NETWORK, 0.9, window=window)


def test_window_past_the_curve_is_clipped_and_listed():
    print("band rows: a window wider than the measured curve")
    result = model.band_rows({1: line(50e6, 5.0e9)}, 100e-6, NETWORK, 0.9, window=(0.3, 1.45))
    found = points(result, 1)
    assert result["clipped"] == {1: (0.4, 1.4)}
    assert found["mid"]["vtune_v"] == pytest.approx(0.875)
    assert found["residual_high"]["vtune_v"] == pytest.approx(1.4)
    printed = []
    model.print_rows(result, out=printed.append)
    assert any("0.4000 to 1.4000 V only" in text for text in printed)


def test_pump_pair_uses_its_mean():
    print("band rows: an up and down pair")
    pair = rows({4: line(160e6, 5.0e9)}, icp=(90e-6, 110e-6))
    mean = rows({4: line(160e6, 5.0e9)}, icp=100e-6)
    assert pair["model_bandwidth_min_mhz"] == pytest.approx(mean["model_bandwidth_min_mhz"])


def test_band_rows_refuse_bad_input():
    print("band rows: missing or garbled inputs")
    with pytest.raises(ValueError):
        model.band_rows({4: line(160e6, 5.0e9)}, 100e-6, {"r_ohm": 16e3, "c1_f": 15e-12, "c2_f": 0.25e-12}, 0.9)
    with pytest.raises(ValueError):
        rows({4: line(160e6, 5.5e9)})
    with pytest.raises(ValueError):
        rows({4: [(0.9, 5.0e9)]})
    with pytest.raises(ValueError):
        rows({4: [(0.4, 4.9e9), (0.9, float("nan")), (1.4, 5.1e9)]})
    with pytest.raises(ValueError):
        rows({})
    with pytest.raises(ValueError):
        rows({4: line(160e6, 5.0e9)}, icp=0.0)


def test_tuning_file(tmp_path):
    print("band rows: tuning file read and refused")
    good = tmp_path / "tuning.txt"
    good.write_text("# band vtune hertz\n3 0.4 4.9e9\n3 1.4 5.1e9\n")
    assert model.read_tuning(good) == {3: [(0.4, 4.9e9), (1.4, 5.1e9)]}
    bad = tmp_path / "bad.txt"
    bad.write_text("3 0.4 4.9e9\n3 1.4\n")
    with pytest.raises(ValueError):
        model.read_tuning(bad)
    with pytest.raises(OSError):
        model.read_tuning(tmp_path / "missing.txt")


def shared(**changes):
    """A corner's fits as bench blocks builds them, with a load for each band."""
    fits = {"tuning": {3: line(160e6, 5.0e9), 4: line(320e6, 5.0e9)}, "icp": {0: (99e-6, 101e-6), 2: (198e-6, 202e-6)},
            "filter": dict(NETWORK), "vt_hold_v": 0.9, "vt_low_v": 0.4, "vt_high_v": 1.4, "vdd": 1.8,
            "c_vtune_by_band": {3: 0.2e-12, 4: 0.2e-12}}
    fits.update(changes)
    return fits


def test_fits_rows_take_the_shared_fits():
    print("band rows: a corner's fits with the pump at code 00 and at a code for each band")
    fits = shared()
    same = model.fits_rows(fits, 0)
    assert same["model_bandwidth_min_mhz"] == pytest.approx(rows(fits["tuning"])["model_bandwidth_min_mhz"])
    mixed = model.fits_rows(fits, {3: 2, 4: 0})
    assert points(mixed, 3)["lock"]["icp_a"] == pytest.approx(200e-6)
    assert points(mixed, 4)["lock"]["icp_a"] == pytest.approx(100e-6)
    del fits["vt_hold_v"]
    with pytest.raises(ValueError):
        model.fits_rows(fits, 0)


def test_fits_rows_take_the_comparator_window():
    print("band rows: the window from vt_low and vt_high")
    result = model.fits_rows(shared(tuning={1: line(50e6, 5.0e9)}, c_vtune_by_band={1: 0.2e-12},
                                    vt_low_v=0.45, vt_high_v=1.2975), 0)
    found = points(result, 1)
    assert result["window_v"] == (0.45, 1.2975)
    assert found["mid"]["vtune_v"] == pytest.approx((0.45 + 1.2975) / 2)
    assert found["residual_high"]["vtune_v"] == pytest.approx(1.2975)
    assert found["residual_low"]["vtune_v"] == pytest.approx(0.45)


@pytest.mark.parametrize("changes", [{"vt_low_v": 1.4, "vt_high_v": 0.4}, {"vt_low_v": 0.9, "vt_high_v": 0.9},
                                     {"vt_low_v": -0.2}, {"vt_high_v": 1.9}, {"vt_low_v": "low"},
                                     {"vt_high_v": float("nan")}, {"vdd": 0.0}, {"vdd": None}])
def test_fits_rows_refuse_a_bad_window(changes):
    print(f"band rows: window refused with {changes}")
    with pytest.raises(ValueError):
        model.fits_rows(shared(**changes), 0)


@pytest.mark.parametrize("key", ["vt_low_v", "vt_high_v", "vdd"])
def test_fits_rows_refuse_a_missing_threshold(key):
    print(f"band rows: fits without {key}")
    fits = shared()
    del fits[key]
    with pytest.raises(ValueError):
        model.fits_rows(fits, 0)


def test_fits_rows_refuse_a_window_of_their_own():
    with pytest.raises(ValueError):
        model.fits_rows(shared(), 0, window=(0.4, 1.4))


@pytest.mark.parametrize("loads", [(0.2e-12, 0.8e-12), (0.8e-12, 0.2e-12)])
def test_fits_rows_take_each_bands_load(loads):
    print(f"band rows: loads of {loads[0] * 1e15:.0f} and {loads[1] * 1e15:.0f} fF")
    fits = shared(tuning={3: line(160e6, 5.0e9), 4: line(160e6, 5.0e9)}, c_vtune_by_band={3: loads[0], 4: loads[1]})
    result = model.fits_rows(fits, 0)
    for band, load in zip((3, 4), loads):
        row = points(result, band)["lock"]
        assert row["c_vtune_f"] == pytest.approx(load)
        single = model.Loop(icp=100e-6, kvco=160e6, c2=0.25e-12 + load)
        assert row["bandwidth_hz"] == pytest.approx(model.bandwidth(single), rel=1e-6)
        assert row["phase_margin_deg"] == pytest.approx(model.phase_margin(single), abs=1e-6)
    heavy = 3 if loads[0] > loads[1] else 4
    assert result["parts"]["lock"]["least_margin"]["band"] == heavy


def test_fits_rows_refuse_missing_or_bad_loads():
    print("band rows: loads missing, short of a band, or garbled")
    for loads in ({3: 0.2e-12}, {3: 0.2e-12, 4: -1e-15}, {3: 0.2e-12, 4: float("nan")}, {3: 0.2e-12, 4: "x"},
                  {3: 0.2e-12, 4: 0.0}):
        with pytest.raises(ValueError):
            model.fits_rows(shared(c_vtune_by_band=loads), 0)
    fits = shared()
    del fits["c_vtune_by_band"]
    with pytest.raises(ValueError):
        model.fits_rows(fits, 0)


def test_scalar_load_only_on_request():
    print("band rows: the filter's one load, taken when asked for")
    fits = shared()
    del fits["c_vtune_by_band"]
    fits["filter"]["c_vtune_f"] = 0.6e-12
    result = model.fits_rows(fits, 0, scalar_load=True)
    assert all(row["c_vtune_f"] == pytest.approx(0.6e-12) for row in result["table"])
    with_loads = model.fits_rows(shared(), 0, scalar_load=True)
    assert all(row["c_vtune_f"] == pytest.approx(0.2e-12) for row in with_loads["table"])


def test_loop_at_a_row():
    print("band rows: the loop of one row rebuilt from the fits")
    fits = shared(tuning={3: line(160e6, 5.0e9)}, c_vtune_by_band={3: 0.3e-12})
    result = model.fits_rows(fits, 0)
    row = points(result, 3)["lock"]
    loop = model.loop_at(fits, row, 0)
    assert loop.icp == pytest.approx(100e-6) and loop.kvco == pytest.approx(160e6)
    assert loop.c2 == pytest.approx(0.55e-12) and loop.delay == pytest.approx(3.2e-9)
    assert model.bandwidth(loop) == pytest.approx(row["bandwidth_hz"], rel=1e-9)
    with pytest.raises(ValueError):
        model.loop_at(fits, row, 1)
    folded = model.fits_rows(shared(tuning={3: line(-160e6, 5.02e9)}, c_vtune_by_band={3: 0.3e-12}), 0)
    with pytest.raises(ValueError):
        model.loop_at(fits, points(folded, 3)["lock"], 0)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_bands_command_reads_a_parameter_file(corner, capsys):
    print(f"loop.py bands on the {corner} parameter file")
    path = Path(__file__).resolve().parents[1] / "model" / "rnm" / "params" / f"{corner}.txt"
    model.bands_command(["--params", str(path)])
    text = capsys.readouterr().out
    assert "taken in every band" in text
    assert "model_phase_margin_deg = " in text


def test_bands_command_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        model.bands_command(["--params", str(tmp_path / "missing.txt")])
