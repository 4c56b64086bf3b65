"""Bank overlap measurement tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import bank_measure as measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "bank"
GRID = [round(0.4 + 0.1 * index, 1) for index in range(11)]


def table(step=3e-15, swing=6e-15, extra=None, swings=None, conductance=1e-5):
    """A bank whose capacitance falls linearly with vtune, with optional extra steps above a code."""
    extra = extra or {}
    swings = swings or {}
    points = {}
    for code in range(16):
        offset = sum(size for above, size in extra.items() if code > above)
        for vtune in GRID:
            fall = swings.get(code, swing) * (vtune - 0.4)
            points[(code, round(vtune * 1e3))] = (30e-15 + step * code + offset - fall, conductance)
    return points


def write(path, points):
    lines = ["# code vtune_v cdiff_f gpar_s"]
    lines += [f"{code} {vtune / 1e3:.1f} {cdiff:.6E} {gpar:.6E}" for (code, vtune), (cdiff, gpar) in points.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_linear_case_file_gives_half():
    result = measure.overlap(measure.read_table(CASES / "linear.txt"))
    figures = result["figures"]
    assert figures["step_to_fine_max"] == pytest.approx(0.5, rel=1e-4)
    assert figures["step_max_ff"] == pytest.approx(3.0, rel=1e-4)
    assert figures["step_min_ff"] == pytest.approx(3.0, rel=1e-4)
    assert figures["swing_min_ff"] == pytest.approx(6.0, rel=1e-4)
    assert figures["cdiff_min_ff"] == pytest.approx(24.0, rel=1e-4)
    assert figures["cdiff_max_ff"] == pytest.approx(75.0, rel=1e-4)
    assert figures["q_min"] == pytest.approx(40.0, rel=1e-4)


def test_one_bad_pair_is_named():
    result = measure.overlap(table(extra={8: 6e-15}))
    assert result["figures"]["step_to_fine_max"] == pytest.approx(1.5)
    assert result["worst"]["code"] == 8
    assert result["figures"]["step_max_ff"] == pytest.approx(9.0)


def test_ratio_scales_with_step_and_swing():
    assert measure.overlap(table(step=6e-15))["figures"]["step_to_fine_max"] == pytest.approx(1.0)
    assert measure.overlap(table(swing=12e-15))["figures"]["step_to_fine_max"] == pytest.approx(0.25)


def test_falling_step_counts_by_size():
    result = measure.overlap(table(extra={4: -9e-15}))
    assert result["figures"]["step_to_fine_max"] == pytest.approx(1.0)
    assert result["worst"]["code"] == 4
    assert result["figures"]["step_min_ff"] == pytest.approx(-6.0)


@pytest.mark.parametrize("extra, code, ratio", [({2: 6e-15, 11: 9e-15}, 11, 2.0), ({2: 9e-15, 11: 6e-15}, 2, 2.0)])
def test_worst_pair_in_either_order(extra, code, ratio):
    result = measure.overlap(table(extra=extra))
    assert result["worst"]["code"] == code
    assert result["figures"]["step_to_fine_max"] == pytest.approx(ratio)


def test_smaller_swing_of_the_pair_is_used():
    result = measure.overlap(table(swings={6: 3e-15}))
    below, above = result["pairs"][5], result["pairs"][6]
    assert below["swing"] == pytest.approx(3e-15)
    assert above["swing"] == pytest.approx(3e-15)
    assert below["ratio"] == pytest.approx(2.0)
    assert above["ratio"] == pytest.approx(1.0)
    assert result["worst"]["code"] == 5
    assert result["figures"]["swing_min_ff"] == pytest.approx(3.0)


def test_quality_from_conductance():
    conductance = 2 * math.pi * 5e9 * 24e-15 / 20
    assert measure.overlap(table(conductance=conductance))["figures"]["q_min"] == pytest.approx(20.0)


def test_main_prints_figures(tmp_path, capsys):
    path = write(tmp_path / "bank_cdiff.txt", table())
    assert measure.main(["bank_measure.py", str(path)]) == 0
    out = capsys.readouterr().out
    assert "step_to_fine_max = 0.5\n" in out
    assert "worst pair is codes" in out


def test_missing_table_fails(tmp_path, capsys):
    assert measure.main(["bank_measure.py", str(tmp_path / "bank_cdiff.txt")]) == 1
    captured = capsys.readouterr()
    assert "no table" in captured.err
    assert " = " not in captured.out


def test_garbled_line_fails():
    with pytest.raises(measure.MeasureError, match="line 61"):
        measure.read_table(CASES / "garbled.txt")


def test_text_in_a_number_fails(tmp_path):
    path = tmp_path / "bank_cdiff.txt"
    path.write_text("0 0.4 3.0E-14 nan\n")
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.read_table(path)
    path.write_text("0 0.4 3.0E-14 1e-5x\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_table(path)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "bank_cdiff.txt"
    path.write_text("# code vtune_v cdiff_f gpar_s\n")
    with pytest.raises(measure.MeasureError, match="no points"):
        measure.read_table(path)


def test_missing_code_fails(tmp_path):
    points = {key: value for key, value in table().items() if key[0] != 9}
    with pytest.raises(measure.MeasureError, match=r"\[9\]"):
        measure.overlap(measure.read_table(write(tmp_path / "bank_cdiff.txt", points)))


def test_missing_vtune_point_fails():
    points = table()
    del points[(3, 900)]
    with pytest.raises(measure.MeasureError, match="code 3 lacks"):
        measure.overlap(points)


def test_missing_end_of_window_fails():
    points = {key: value for key, value in table().items() if key[1] != 1400}
    with pytest.raises(measure.MeasureError, match="1.4"):
        measure.overlap(points)


def test_duplicate_point_fails(tmp_path):
    path = write(tmp_path / "bank_cdiff.txt", table())
    path.write_text(path.read_text() + "3 0.9 4.0E-14 1.0E-05\n")
    with pytest.raises(measure.MeasureError, match="twice"):
        measure.read_table(path)


def test_code_out_of_range_fails(tmp_path):
    path = write(tmp_path / "bank_cdiff.txt", table())
    path.write_text(path.read_text() + "16 0.9 4.0E-14 1.0E-05\n")
    with pytest.raises(measure.MeasureError, match="code 16"):
        measure.read_table(path)


def test_flat_varactor_fails():
    with pytest.raises(measure.MeasureError, match="no capacitance swing"):
        measure.overlap(table(swings={12: 0.0}))


def test_negative_conductance_fails():
    with pytest.raises(measure.MeasureError, match="non-positive conductance"):
        measure.overlap(table(conductance=-1e-5))


def test_even_steps_have_no_spread():
    shares, _ = measure.step_spread(measure.code_steps(table()))
    assert max(shares.values()) == pytest.approx(0.0, abs=1e-9)


def test_one_large_step_spreads_by_its_excess():
    steps = measure.code_steps(table(extra={7: 3e-15}))
    assert steps[7] == pytest.approx(6e-15)
    shares, worst = measure.step_spread(steps)
    assert worst == 7
    assert shares[7] == pytest.approx(1.0)
    assert shares[6] == pytest.approx(1.5 / 4.5)


def test_small_step_spreads_by_its_shortfall():
    shares, worst = measure.step_spread(measure.code_steps(table(extra={3: -1.5e-15})))
    assert worst == 3
    assert shares[3] == pytest.approx(0.5)


@pytest.mark.parametrize("extra, code, share", [({2: 3e-15, 11: 1.5e-15}, 2, 1.0), ({2: 1.5e-15, 11: 3e-15}, 11, 1.0)])
def test_widest_spread_in_either_order(extra, code, share):
    shares, worst = measure.step_spread(measure.code_steps(table(extra=extra)))
    assert worst == code
    assert shares[worst] == pytest.approx(share)


def test_end_step_takes_its_one_neighbour():
    shares, worst = measure.step_spread(measure.code_steps(table(extra={0: 3e-15})))
    assert worst == 0
    assert shares[0] == pytest.approx(1.0)


def test_steps_are_read_at_the_mid_vtune():
    points = table(swings={8: 9e-15})
    steps = measure.code_steps(points)
    assert steps[7] == pytest.approx(3e-15 - 3e-15 * 0.4)
    assert steps[8] == pytest.approx(3e-15 + 3e-15 * 0.4)


def test_missing_mid_vtune_point_fails():
    points = table()
    del points[(5, 800)]
    with pytest.raises(measure.MeasureError, match=r"\[5\]"):
        measure.code_steps(points)


def test_falling_neighbours_fail():
    with pytest.raises(measure.MeasureError, match="do not rise"):
        measure.step_spread(measure.code_steps(table(step=-3e-15)))


def test_main_prints_the_step_spread(tmp_path, capsys):
    path = write(tmp_path / "bank_cdiff.txt", table(extra={7: 3e-15}))
    assert measure.main(["bank_measure.py", str(path)]) == 0
    out = capsys.readouterr().out
    assert "codes  7- 8: step  6.000 fF, spread 1.000" in out
    assert "step_spread_max = 1\n" in out


def test_middle_code_capacitance():
    assert measure.capacitance(table()) == pytest.approx(51.6e-15)
    assert measure.capacitance(table(), code=3, vtune=1.4) == pytest.approx(33e-15)


def test_missing_middle_code_point_fails():
    points = table()
    del points[(8, 800)]
    with pytest.raises(measure.MeasureError, match="code 8 has no point"):
        measure.capacitance(points)


def test_main_prints_the_middle_code_capacitance(tmp_path, capsys):
    path = write(tmp_path / "bank_cdiff.txt", table())
    assert measure.main(["bank_measure.py", str(path)]) == 0
    assert "cdiff_code8_ff = 51.6\n" in capsys.readouterr().out
