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
VTUNES = [round(0.4 + 0.05 * step, 4) for step in range(21)]


def line(slope, at_hold, hold=0.9):
    """A straight tuning curve through a frequency at vt_hold."""
    return [(vtune, at_hold + slope * (vtune - hold)) for vtune in VTUNES]


def rows(tuning, icp=100e-6, hold=0.9, **options):
    return model.band_rows(tuning, icp, NETWORK, hold, **options)


def points(result, band):
    """Every row of a band, grouped by point."""
    found = {}
    for row in result["table"]:
        if row["band"] == band:
            found.setdefault(row["point"], []).append(row)
    return found


def first(result, band):
    return {name: judged[0] for name, judged in points(result, band).items()}


def single(loop_kvco, icp=100e-6, load=0.2e-12):
    return model.Loop(icp=icp, kvco=loop_kvco, c2=0.25e-12 + load)


def test_straight_line_gives_its_slope():
    print("band rows: a straight line of 160 MHz/V")
    result = rows({4: line(160e6, 4.98e9)})
    found = points(result, 4)
    for judged in found.values():
        for row in judged:
            assert row["kvco_hz_per_v"] == pytest.approx(160e6, rel=1e-9)
            assert row["reached"] and row["measured"]
    assert [len(found[name]) for name in ("mid", "lock", "residual_low", "residual_high")] == [2, 1, 1, 1]
    assert found["lock"][0]["vtune_v"] == pytest.approx(0.9 + 20e6 / 160e6, abs=1e-9)
    assert found["residual_low"][0]["vtune_v"] == pytest.approx(0.9 - 41e6 / 160e6, abs=1e-9)
    assert found["residual_high"][0]["vtune_v"] == pytest.approx(0.9 + 52e6 / 160e6, abs=1e-9)
    loop = single(160e6)
    assert result["model_bandwidth_min_mhz"] == pytest.approx(model.bandwidth(loop) / 1e6, rel=1e-6)
    assert result["model_phase_margin_deg"] == pytest.approx(model.phase_margin(loop), abs=1e-6)


SKEWED = [(0.4, 4.90e9), (0.7, 4.95e9), (1.0, 5.04e9), (1.4, 5.10e9)]


def test_secant_gain_between_measured_points():
    print("band rows: the lock point between 0.7 and 1.0 V takes their secant, 300 MHz/V")
    result = rows({5: SKEWED}, hold=0.7)
    lock = points(result, 5)["lock"]
    assert len(lock) == 1
    assert lock[0]["vtune_v"] == pytest.approx(0.7 + 50e6 / 300e6, abs=1e-9)
    assert lock[0]["kvco_hz_per_v"] == pytest.approx(300e6, rel=1e-9)
    assert lock[0]["frequency_hz"] == pytest.approx(5.0e9, abs=1.0)
    assert lock[0]["secant"] == ((0.7, 4.95e9), (1.0, 5.04e9))
    assert lock[0]["bandwidth_hz"] == pytest.approx(model.bandwidth(single(300e6)), rel=1e-9)


def test_frequency_between_points_is_read_on_the_secant():
    print("band rows: the residual ends read the held frequency on straight secants")
    result = rows({5: SKEWED}, hold=0.85, residual=(-60e6, 30e6))
    found = first(result, 5)
    held = 4.95e9 + 300e6 * 0.15
    assert found["mid"]["frequency_hz"] == pytest.approx(held, abs=1.0)
    assert found["residual_high"]["vtune_v"] == pytest.approx(0.85 + 30e6 / 300e6, abs=1e-9)
    assert found["residual_low"]["vtune_v"] == pytest.approx(0.7 - 15e6 / (50e6 / 0.3), abs=1e-9)
    assert found["residual_low"]["kvco_hz_per_v"] == pytest.approx(50e6 / 0.3, rel=1e-9)


@pytest.mark.parametrize("slopes", [(150e6, 300e6), (300e6, 150e6)])
def test_measured_point_is_judged_on_both_secants(slopes):
    print(f"band rows: vt_hold on a measured point between {slopes[0] / 1e6:.0f} and {slopes[1] / 1e6:.0f} MHz/V")
    curve = [(0.4, 5.0e9 - 0.5 * slopes[0]), (0.9, 5.0e9), (1.4, 5.0e9 + 0.5 * slopes[1])]
    result = rows({2: curve})
    mid = points(result, 2)["mid"]
    assert [row["kvco_hz_per_v"] for row in mid] == pytest.approx(list(slopes), rel=1e-9)
    assert [row["secant"][0][0] for row in mid] == [0.4, 0.9]
    shallow, steep = model.bandwidth(single(150e6)), model.bandwidth(single(300e6))
    worst = result["parts"]["mid"]
    assert worst["bandwidth_min_mhz"] == pytest.approx(shallow / 1e6, rel=1e-9)
    assert worst["bandwidth_max_mhz"] == pytest.approx(steep / 1e6, rel=1e-9)
    assert worst["phase_margin_deg"] == pytest.approx(model.phase_margin(single(150e6)), abs=1e-6)
    assert worst["narrowest"]["kvco_hz_per_v"] == pytest.approx(150e6)
    lock = points(result, 2)["lock"]
    assert len(lock) == 2 and all(row["vtune_v"] == pytest.approx(0.9) for row in lock)


def test_fold_on_one_side_of_a_measured_point():
    print("band rows: vt_hold on a peak, rising on one side and flat on the other")
    for curve in ([(0.4, 4.9e9), (0.9, 5.0e9), (1.4, 5.0e9)], [(0.4, 5.0e9), (0.9, 5.0e9), (1.4, 5.1e9)]):
        result = rows({6: curve})
        mid = points(result, 6)["mid"]
        assert len(mid) == 2
        flat = [row for row in mid if row["fold"]]
        assert len(flat) == 1 and flat[0]["kvco_hz_per_v"] == 0
        assert flat[0]["bandwidth_hz"] == 0 and flat[0]["phase_margin_deg"] == 0
        assert result["parts"]["mid"]["bandwidth_min_mhz"] == 0
        assert result["parts"]["mid"]["bandwidth_max_mhz"] == pytest.approx(model.bandwidth(single(200e6)) / 1e6)


def test_snap_reaches_a_few_millivolts_only():
    print("band rows: vt_hold 3 mV off a measured point takes both secants, 12 mV off takes one")
    curve = [(0.4, 4.95e9), (0.9, 5.0e9), (1.4, 5.1e9)]
    near = points(rows({2: curve}, hold=0.903), 2)["mid"]
    assert [row["kvco_hz_per_v"] for row in near] == pytest.approx([100e6, 200e6])
    assert near[0]["frequency_hz"] == pytest.approx(5.0e9 + 100e6 * 0.003, abs=1.0)
    far = points(rows({2: curve}, hold=0.912), 2)["mid"]
    assert [row["kvco_hz_per_v"] for row in far] == pytest.approx([200e6])
    for snap in (-0.001, 0.1):
        with pytest.raises(ValueError):
            rows({2: curve}, snap=snap)


def test_falling_curve_fails_every_point():
    print("band rows: a falling curve lies on a fold at every point")
    result = rows({2: line(-160e6, 5.02e9)})
    found = first(result, 2)
    assert found["lock"]["kvco_hz_per_v"] == pytest.approx(-160e6, rel=1e-9)
    for row in result["table"]:
        assert row["fold"]
        assert row["bandwidth_hz"] == 0 and row["phase_margin_deg"] == 0
    assert result["model_bandwidth_min_mhz"] == 0 and result["model_phase_margin_deg"] == 0
    assert result["parts"]["lock"]["folds"] == 3
    printed = []
    model.print_rows(result, out=printed.append)
    assert any("fold, gain -160.0 MHz/V" in text for text in printed)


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
    for kvco in (0.0, -40e6, float("nan")):
        with pytest.raises(ValueError):
            model.Loop(kvco=kvco)


def test_slope_of_a_parabola_is_its_chord():
    print("band rows: Kvco of a parabola at its lock point is the chord of the two points around it")
    curve = [(vtune, 4.9e9 + 100e6 * vtune + 50e6 * vtune ** 2) for vtune in VTUNES]
    lock = first(rows({7: curve}), 7)["lock"]
    (low, _), (high, _) = lock["secant"]
    assert low < lock["vtune_v"] < high and high - low == pytest.approx(0.05)
    assert lock["kvco_hz_per_v"] == pytest.approx(100e6 + 50e6 * (low + high), rel=1e-9)
    assert lock["frequency_hz"] == pytest.approx(5.0e9, abs=1.0)


def test_double_gain_widens_the_loop():
    print("band rows: twice the Kvco in one band")
    result = rows({0: line(100e6, 5.0e9), 1: line(200e6, 5.0e9)})
    low = first(result, 0)["lock"]["bandwidth_hz"]
    high = first(result, 1)["lock"]["bandwidth_hz"]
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
    assert result["model_phase_margin_deg"] == pytest.approx(first(result, shallow)["lock"]["phase_margin_deg"])


def test_kvco_peak_inside_the_residual_is_found():
    print("band rows: a steep stretch near the upper residual end")
    curve = [(vtune, 4.98e9 + 150e6 * (vtune - 0.9) + (150e6 * (vtune - 1.1) if vtune > 1.1 else 0.0))
             for vtune in VTUNES]
    result = rows({3: curve})
    found = first(result, 3)
    assert found["residual_high"]["kvco_hz_per_v"] == pytest.approx(300e6, rel=1e-9)
    assert result["model_bandwidth_max_mhz"] == pytest.approx(found["residual_high"]["bandwidth_hz"] / 1e6)


def test_mid_range_covers_bands_that_miss_the_target():
    print("band rows: a band far from the target is judged at vt_hold only")
    result = rows({0: line(160e6, 5.0e9), 9: line(40e6, 4.6e9)})
    assert set(points(result, 9)) == {"mid"}
    assert result["parts"]["mid"]["narrowest"]["band"] == 9
    assert result["model_bandwidth_min_mhz"] == pytest.approx(result["parts"]["mid"]["bandwidth_min_mhz"])
    assert result["parts"]["lock"]["bandwidth_min_mhz"] > result["model_bandwidth_min_mhz"]


def test_lock_point_beyond_the_measured_span_fails():
    print("band rows: 5.0 GHz at 0.47 V inside the window, on a curve measured from 0.5 V")
    curve = [(0.5, 5.003e9), (0.9, 5.043e9), (1.4, 5.093e9)]
    result = rows({4: curve, 5: line(160e6, 5.0e9)}, hold=0.9, window=(0.4, 1.4))
    lock = points(result, 4)["lock"]
    assert len(lock) == 1
    assert not lock[0]["measured"] and lock[0]["secant"] is None
    assert lock[0]["bandwidth_hz"] == 0 and lock[0]["phase_margin_deg"] == 0
    assert lock[0]["vtune_v"] == pytest.approx(0.5)
    assert "past the last measured point" in lock[0]["failure"]
    assert result["clipped"] == {4: (0.5, 1.4)}
    assert result["parts"]["lock"]["unmeasured"] >= 1
    assert result["model_bandwidth_min_mhz"] == 0 and result["model_phase_margin_deg"] == 0
    printed = []
    model.print_rows(result, out=printed.append)
    assert any("failed, 5 GHz lies past the last measured point" in text and "no measured secant" in text
               for text in printed)

    # a band that never comes near stays judged at vt_hold only
    far = rows({4: [(0.5, 5.2e9), (0.9, 5.24e9), (1.4, 5.29e9)], 5: line(160e6, 5.0e9)}, window=(0.4, 1.4))
    assert set(points(far, 4)) == {"mid"}


def test_residual_beyond_the_fine_range_rails_at_the_window_end():
    print("band rows: residual ends outside the fine range, railed at measured window ends")
    result = rows({1: line(50e6, 5.0e9)})
    found = points(result, 1)
    for name, end, secant in (("residual_high", 1.4, ((1.35, 5.0225e9), (1.4, 5.025e9))),
                              ("residual_low", 0.4, ((0.4, 4.975e9), (0.45, 4.9775e9)))):
        assert len(found[name]) == 1
        row = found[name][0]
        assert not row["reached"] and row["measured"]
        assert row["vtune_v"] == pytest.approx(end)
        assert [value for point in row["secant"] for value in point] == pytest.approx([*secant[0], *secant[1]])
        assert row["kvco_hz_per_v"] == pytest.approx(50e6, rel=1e-9)


def test_residual_railed_at_a_window_end_on_a_measured_point():
    print("band rows: the window ends at 0.5 and 1.2 V, both measured points")
    result = rows({1: line(50e6, 5.0e9)}, window=(0.5, 1.2))
    found = points(result, 1)
    assert [row["vtune_v"] for row in found["mid"]] == pytest.approx([0.9, 0.9])
    high = found["residual_high"]
    assert [row["vtune_v"] for row in high] == pytest.approx([1.2, 1.2])
    assert [row["secant"][0][0] for row in high] == pytest.approx([1.15, 1.2])
    assert [row["vtune_v"] for row in found["residual_low"]] == pytest.approx([0.5, 0.5])
    assert not any(row["reached"] for row in high + found["residual_low"])
    assert result["clipped"] == {}
    between = points(rows({1: line(50e6, 5.0e9)}, window=(0.5, 1.22)), 1)["residual_high"]
    assert len(between) == 1 and between[0]["secant"][0][0] == pytest.approx(1.2)
    for window in ((1.2, 0.5), (-0.1, 1.2), (0.5, 2.0), (0.5, float("nan"))):
        with pytest.raises(ValueError):
            rows({1: line(50e6, 5.0e9)}, window=window)


def test_window_end_beyond_the_measured_span_fails():
    print("band rows: a window wider than the measured curve")
    result = rows({1: line(50e6, 5.0e9)}, window=(0.3, 1.45))
    found = points(result, 1)
    assert result["clipped"] == {1: (0.4, 1.4)}
    assert [row["vtune_v"] for row in found["mid"]] == pytest.approx([0.9, 0.9])
    for name, end in (("residual_high", 1.45), ("residual_low", 0.3)):
        assert len(found[name]) == 1
        row = found[name][0]
        assert not row["measured"] and not row["reached"]
        assert row["vtune_v"] == pytest.approx(end)
        assert row["bandwidth_hz"] == 0 and row["phase_margin_deg"] == 0
        assert "beyond the measured span" in row["failure"]
    assert result["model_bandwidth_min_mhz"] == 0
    printed = []
    model.print_rows(result, out=printed.append)
    assert any("0.4000 to 1.4000 V only" in text for text in printed)
    assert any("2 points beyond the measured span" in text for text in printed)


def test_print_rows_shows_each_secant():
    print("band rows: every printed row names the two measured points of its secant")
    result = rows({5: SKEWED}, hold=0.7)
    printed = []
    model.print_rows(result, out=printed.append)
    table = [text for text in printed if text.startswith("   5 ")]
    assert len(table) == len(result["table"]) == 5
    assert "0.700 V 4950.0 MHz to 1.000 V 5040.0 MHz" in table[2]
    assert "0.400 V 4900.0 MHz to 0.700 V 4950.0 MHz" in table[0]
    assert "0.700 V 4950.0 MHz to 1.000 V 5040.0 MHz" in table[1]


def test_pump_pair_uses_its_mean():
    print("band rows: an up and down pair")
    pair = rows({4: line(160e6, 5.0e9)}, icp=(90e-6, 110e-6))
    mean = rows({4: line(160e6, 5.0e9)}, icp=100e-6)
    assert pair["model_bandwidth_min_mhz"] == pytest.approx(mean["model_bandwidth_min_mhz"])


@pytest.mark.parametrize("curve", [[(0.9, 5.0e9)], [(0.4, 4.9e9), (0.9, float("nan")), (1.4, 5.1e9)],
                                   [(0.4, 4.9e9), (0.9, 5.0e9), (0.9, 5.01e9), (1.4, 5.1e9)],
                                   [(0.4, 4.9e9), (0.9, -5.0e9), (1.4, 5.1e9)],
                                   [(0.4, 4.9e9), ("x", 5.0e9), (1.4, 5.1e9)],
                                   [(0.4, 4.9e9), (0.9,), (1.4, 5.1e9)], [],
                                   [(1.0, 5.0e9), (1.4, 5.1e9)]])
def test_garbled_curves_fail(curve):
    print(f"band rows: garbled curve {curve!r} refused")
    with pytest.raises(ValueError):
        rows({4: curve})


def test_band_rows_refuse_bad_input():
    print("band rows: missing or garbled inputs")
    with pytest.raises(ValueError):
        model.band_rows({4: line(160e6, 5.0e9)}, 100e-6, {"r_ohm": 16e3, "c1_f": 15e-12, "c2_f": 0.25e-12}, 0.9)
    with pytest.raises(ValueError):
        rows({4: line(160e6, 5.5e9)})
    with pytest.raises(ValueError):
        rows({})
    with pytest.raises(ValueError):
        rows({4: line(160e6, 5.0e9)}, icp=0.0)
    with pytest.raises(ValueError):
        rows({4: line(160e6, 5.0e9)}, hold="high")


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
    assert first(mixed, 3)["lock"]["icp_a"] == pytest.approx(200e-6)
    assert first(mixed, 4)["lock"]["icp_a"] == pytest.approx(100e-6)
    for code in (1, {3: 2, 4: 1}):
        with pytest.raises(ValueError):
            model.fits_rows(fits, code)
    del fits["vt_hold_v"]
    with pytest.raises(ValueError):
        model.fits_rows(fits, 0)


def test_fits_rows_take_the_comparator_window():
    print("band rows: the window from vt_low and vt_high")
    result = model.fits_rows(shared(tuning={1: line(50e6, 5.0e9)}, c_vtune_by_band={1: 0.2e-12},
                                    vt_low_v=0.45, vt_high_v=1.2975), 0)
    found = points(result, 1)
    assert result["window_v"] == (0.45, 1.2975)
    assert [row["vtune_v"] for row in found["mid"]] == pytest.approx([0.9, 0.9])
    assert [row["vtune_v"] for row in found["residual_high"]] == pytest.approx([1.2975, 1.2975])
    assert [row["secant"][1][0] for row in found["residual_high"]] == pytest.approx([1.3, 1.35])
    assert [row["vtune_v"] for row in found["residual_low"]] == pytest.approx([0.45, 0.45])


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
        row = first(result, band)["lock"]
        assert row["c_vtune_f"] == pytest.approx(load)
        loop = single(160e6, load=load)
        assert row["bandwidth_hz"] == pytest.approx(model.bandwidth(loop), rel=1e-6)
        assert row["phase_margin_deg"] == pytest.approx(model.phase_margin(loop), abs=1e-6)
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


def lock_tuning(slopes):
    """Two bands locking between measured points, 25 mV above 1.0 V, at their own gains."""
    return {band: [(vtune, 5.0e9 + slope * (vtune - 1.025)) for vtune in VTUNES] for band, slope in zip((3, 4), slopes)}


@pytest.mark.parametrize("slopes", [(160e6, 320e6), (320e6, 160e6)])
def test_code_spans_over_every_lock_point(slopes):
    print(f"pump codes: lock points of {slopes[0] / 1e6:.0f} and {slopes[1] / 1e6:.0f} MHz/V at codes 0 and 2")
    fits = shared(tuning=lock_tuning(slopes), icp={0: (100e-6, 100e-6), 2: (200e-6, 200e-6)})
    result = model.fits_rows(fits, 0)
    spans = result["codes"]
    assert sorted(spans) == [0, 2]
    slow, fast = model.bandwidth(single(160e6)), model.bandwidth(single(320e6))
    assert spans[0]["bandwidth_min_mhz"] == pytest.approx(slow / 1e6, rel=1e-6)
    assert spans[0]["bandwidth_max_mhz"] == pytest.approx(fast / 1e6, rel=1e-6)
    assert spans[2]["bandwidth_min_mhz"] == pytest.approx(fast / 1e6, rel=1e-6)
    assert spans[2]["bandwidth_max_mhz"] == pytest.approx(model.bandwidth(single(640e6)) / 1e6, rel=1e-6)
    assert spans[0]["phase_margin_deg"] == pytest.approx(model.phase_margin(single(160e6)), abs=1e-6)
    shallow = 3 if slopes[0] < slopes[1] else 4
    assert spans[0]["narrowest_band"] == shallow and spans[2]["widest_band"] == 7 - shallow
    assert spans[0]["centring"] == pytest.approx(min(slow / 1e6 / 2, 5 / (fast / 1e6)), rel=1e-9)
    assert model.centred_code(spans) == (0 if spans[0]["centring"] > spans[2]["centring"] else 2)
    assert spans[0]["icp_a"] == pytest.approx(100e-6) and spans[2]["icp_a"] == pytest.approx(200e-6)
    printed = []
    model.print_rows(result, out=printed.append)
    assert any(text.startswith("pump code 2 (200.0 uA) at every lock point") for text in printed)


@pytest.mark.parametrize("order", [(0, 2), (2, 0)])
def test_centred_code_in_either_order(order):
    print(f"pump codes: centring chosen with codes in the order {order}")
    spans = {order[0]: {"centring": 1.3}, order[1]: {"centring": 0.9}}
    assert model.centred_code(spans) == order[0]
    with pytest.raises(ValueError):
        model.centred_code({})


def test_code_spans_count_a_failed_lock_point_at_every_code():
    print("pump codes: a lock point beyond the measured span reads zero at every code")
    tuning = {3: [(0.5, 5.003e9), (0.9, 5.043e9), (1.4, 5.093e9)], 4: line(160e6, 5.0e9)}
    fits = shared(tuning=tuning, icp={0: (100e-6, 100e-6), 2: (200e-6, 200e-6)})
    spans = model.fits_rows(fits, 0)["codes"]
    for code in (0, 2):
        assert spans[code]["bandwidth_min_mhz"] == 0 and spans[code]["phase_margin_deg"] == 0
        assert spans[code]["narrowest_band"] == 3 and spans[code]["centring"] == 0
    with pytest.raises(ValueError):
        model.code_spans(fits, [])
    with pytest.raises(ValueError):
        model.code_spans(dict(fits, icp={}), model.fits_rows(fits, 0)["table"])


def test_loop_at_a_row():
    print("band rows: the loop of one row rebuilt from the fits")
    fits = shared(tuning={3: line(160e6, 5.0e9)}, c_vtune_by_band={3: 0.3e-12})
    result = model.fits_rows(fits, 0)
    row = first(result, 3)["lock"]
    loop = model.loop_at(fits, row, 0)
    assert loop.icp == pytest.approx(100e-6) and loop.kvco == pytest.approx(160e6)
    assert loop.c2 == pytest.approx(0.55e-12) and loop.delay == pytest.approx(3.2e-9)
    assert model.bandwidth(loop) == pytest.approx(row["bandwidth_hz"], rel=1e-9)
    with pytest.raises(ValueError):
        model.loop_at(fits, row, 1)
    folded = model.fits_rows(shared(tuning={3: line(-160e6, 5.02e9)}, c_vtune_by_band={3: 0.3e-12}), 0)
    with pytest.raises(ValueError):
        model.loop_at(fits, first(folded, 3)["lock"], 0)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_bands_command_reads_a_parameter_file(corner, capsys):
    print(f"loop.py bands on the {corner} parameter file")
    path = Path(__file__).resolve().parents[1] / "model" / "rnm" / "params" / f"{corner}.txt"
    model.bands_command(["--params", str(path)])
    text = capsys.readouterr().out
    assert "taken in every band" in text
    assert "model_phase_margin_deg = " in text
    assert " MHz to " in text


def test_bands_command_takes_a_tuning_file_beside_the_parameters(tmp_path, capsys):
    print("loop.py bands: one band's curve in place of the parameter file's curves")
    path = Path(__file__).resolve().parents[1] / "model" / "rnm" / "params" / "tt.txt"
    tuning = tmp_path / "tuning.txt"
    tuning.write_text("".join(f"7 {vtune:.3f} {hertz:.6e}\n" for vtune, hertz in line(200e6, 4.98e9, hold=0.8)))
    model.bands_command([str(tuning), "--params", str(path), "--vt-hold", "0.8", "--residual", "-30", "30"])
    text = capsys.readouterr().out
    assert "   7 lock             0.900" in text
    assert "   7 residual_high    0.950" in text
    with pytest.raises(SystemExit):
        model.bands_command([str(tuning), "--params", str(path), "--residual", "30", "-30"])


def test_bands_command_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        model.bands_command(["--params", str(tmp_path / "missing.txt")])
