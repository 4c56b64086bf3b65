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


def test_falling_curve_judged_by_magnitude():
    print("band rows: a falling curve matches a rising one")
    rising = rows({2: line(160e6, 4.98e9)})
    falling = rows({2: line(-160e6, 5.02e9)})
    assert points(falling, 2)["lock"]["kvco_hz_per_v"] == pytest.approx(-160e6, rel=1e-9)
    assert falling["model_bandwidth_min_mhz"] == pytest.approx(rising["model_bandwidth_min_mhz"], rel=1e-9)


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


def test_fits_rows_take_the_shared_fits():
    print("band rows: a corner's fits with the pump at code 00 and at a code for each band")
    fits = {"tuning": {3: line(160e6, 5.0e9), 4: line(320e6, 5.0e9)}, "icp": {0: (99e-6, 101e-6), 2: (198e-6, 202e-6)},
            "filter": dict(NETWORK), "vt_hold_v": 0.9}
    same = model.fits_rows(fits, 0)
    assert same["model_bandwidth_min_mhz"] == pytest.approx(rows(fits["tuning"])["model_bandwidth_min_mhz"])
    mixed = model.fits_rows(fits, {3: 2, 4: 0})
    assert points(mixed, 3)["lock"]["icp_a"] == pytest.approx(200e-6)
    assert points(mixed, 4)["lock"]["icp_a"] == pytest.approx(100e-6)
    del fits["vt_hold_v"]
    with pytest.raises(ValueError):
        model.fits_rows(fits, 0)


def test_loop_at_a_row():
    print("band rows: the loop of one row rebuilt from the fits")
    fits = {"tuning": {3: line(160e6, 5.0e9)}, "icp": {0: (99e-6, 101e-6)}, "filter": dict(NETWORK), "vt_hold_v": 0.9}
    result = model.fits_rows(fits, 0)
    row = points(result, 3)["lock"]
    loop = model.loop_at(fits, row, 0)
    assert loop.icp == pytest.approx(100e-6) and loop.kvco == pytest.approx(160e6)
    assert loop.c2 == pytest.approx(0.45e-12) and loop.delay == pytest.approx(3.2e-9)
    assert model.bandwidth(loop) == pytest.approx(row["bandwidth_hz"], rel=1e-9)
    with pytest.raises(ValueError):
        model.loop_at(fits, row, 2)
