"""Edge and phase measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import pll_measure as measure  # noqa: E402

PERIOD = 6.4e-9


def square(time, period, delay, high=0.5, rise=30e-12):
    """A clock with finite edges, rising at delay + k * period."""
    phase = np.mod(time - delay, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - high * period) / rise, 0, 1)
    return 1.8 * (up - down)


def test_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = np.sin(2 * np.pi * 1e9 * time - 0.3)
    rises = measure.crossings(time, value, 0.0, True)
    falls = measure.crossings(time, value, 0.0, False)
    expected = (0.3 / (2 * np.pi) + np.arange(rises.size)) * 1e-9
    assert np.allclose(rises, expected, atol=1e-14)
    assert np.allclose(falls - rises[: falls.size], 0.5e-9, atol=1e-14)


@pytest.mark.parametrize("lag", [123e-12, -123e-12, 246e-12])
def test_edge_error_sign_and_size(lag):
    time = np.arange(0, 40 * PERIOD, 1e-12)
    reference = measure.crossings(time, square(time, PERIOD, 1e-9), 0.9)
    feedback = measure.crossings(time, square(time, PERIOD, 1e-9 + lag), 0.9)
    errors = measure.edge_errors(reference, feedback)
    assert errors.size >= 38
    assert np.allclose(errors, lag, atol=0.5e-12)


def test_slipped_cycle_counts_whole():
    reference = np.arange(10) * PERIOD
    feedback = reference + 50e-12
    feedback[6:] += PERIOD
    errors = measure.edge_errors(reference, feedback)
    assert errors[5] == pytest.approx(50e-12)
    assert errors[6] == pytest.approx(PERIOD + 50e-12)


def test_pairing_starts_at_the_nearest_edge():
    reference = 1e-9 + np.arange(10) * PERIOD
    feedback = np.concatenate([[1e-9 - 0.6 * PERIOD], reference - 80e-12])
    errors = measure.edge_errors(reference, feedback)
    assert np.allclose(errors, -80e-12)


@pytest.mark.parametrize("errors, worst", [([10, -50, 20], -50), ([20, -50, 10], -50), ([-10, 60, 5], 60), ([5, 60, -10], 60)])
def test_worst_picks_largest_magnitude_in_either_order(errors, worst):
    assert measure.worst_of_last(errors, 3) == worst


def test_worst_looks_only_at_the_tail():
    assert measure.worst_of_last([300, 200, 40, -30], 2) == 40
    with pytest.raises(measure.MeasureError):
        measure.worst_of_last([1, 2], 3)


def test_frequency_known():
    time = np.linspace(0, 20e-9, 100001)
    value = np.sin(2 * np.pi * 5.0e9 * time)
    assert measure.frequency(time, value) == pytest.approx(5.0e9, rel=1e-5)
    assert measure.frequency(time, value, start=10e-9) == pytest.approx(5.0e9, rel=1e-5)


def test_solve_linear():
    vtune, slope = measure.solve_linear([(0.5, 4.9e9), (1.3, 5.1e9)], 5.0e9)
    assert vtune == pytest.approx(0.9)
    assert slope == pytest.approx(0.25e9)
    vtune, slope = measure.solve_linear([(0.5, 5.1e9), (1.3, 4.9e9)], 5.0e9)
    assert slope < 0
    with pytest.raises(measure.MeasureError):
        measure.solve_linear([(0.9, 5e9), (0.9, 5.1e9)], 5.0e9)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 1 0 2\n 1e-9 1.5 1e-9 2.5\n")
    columns = measure.read_wrdata(good, ["a", "b"])
    assert list(columns["time"]) == [0, 1e-9]
    assert list(columns["b"]) == [2, 2.5]


@pytest.mark.parametrize("text", ["0 1 0 2\n1e-9 x 1e-9 2\n", "0 1 0\n1e-9 1 1e-9\n", "0 1 0 2\n", "1 1 1 2\n0 1 0 2\n", "0 nan 0 2\n1 1 1 1\n"])
def test_read_wrdata_refuses_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])


def test_read_wrdata_refuses_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_no_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.edge_errors([], [1e-9])
    with pytest.raises(measure.MeasureError):
        measure.frequency(np.linspace(0, 1, 10), np.zeros(10))


def test_mean_power_known():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert measure.mean_power(time, current, 1.8) == pytest.approx(1.8 * 2e-3, rel=1e-3)
    assert measure.mean_power(time, current, 1.8, start=6e-9) == pytest.approx(1.8 * 3e-3, rel=1e-6)
    assert measure.mean_power(time, -current, 1.8) < 0
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, current, 1.8, start=20e-9)


def test_cycles_between_counts_a_divider():
    time = np.linspace(0, 20e-9, 200001)
    fast = np.sin(2 * np.pi * 5e9 * time + 0.1)
    edges = np.array([1e-9, 7.4e-9, 13.8e-9])
    assert list(measure.cycles_between(time, fast, edges)) == [32, 32]
    assert list(measure.cycles_between(time, fast, edges[::2])) == [64]
    with pytest.raises(measure.MeasureError):
        measure.cycles_between(time, fast, edges[:1])


@pytest.mark.parametrize("slope", [0.5e-12, -0.5e-12])
def test_drift_is_the_fitted_change_with_its_sign(slope):
    cycles = np.arange(100)
    ripple = 3e-12 * np.where(cycles % 2, 1, -1)
    errors = 20e-12 + slope * cycles + ripple
    assert measure.drift(errors, 32) == pytest.approx(slope * 31, rel=0.02)


def test_drift_ignores_the_early_transient():
    errors = np.concatenate([np.linspace(-300e-12, 0, 50), np.full(32, -5e-12)])
    assert abs(measure.drift(errors, 32)) < 1e-15


def test_drift_needs_enough_cycles():
    with pytest.raises(measure.MeasureError):
        measure.drift(np.zeros(10), 32)


def test_period_means_known():
    print("a sine about 3 averages to 3 over each period, and a line to its value at each middle")
    time = np.arange(0, 2e-9 + 1e-15, 2e-12)
    middles, means = measure.period_means(time, 3 + np.sin(2 * np.pi * 5e9 * time), 5e9)
    assert means.size == 10 and means == pytest.approx(3, abs=1e-4)
    middles, means = measure.period_means(time, time, 5e9, start=0.5e-9)
    assert middles[0] == pytest.approx(0.6e-9) and means == pytest.approx(middles, rel=1e-9)


def step_charge(farads, span=0.1, ripple=0.0, hertz=5.2e9, stop=12e-9, step=4e-12):
    """Charge that a step of span volts puts on a capacitance settling with 6 ns, and its current."""
    time = np.arange(0, stop + step / 2, step)
    rise = np.clip((time - 0.1e-9) / 0.2e-9, 0, 1)
    charge = farads * span * rise * (1 - 0.25 * np.exp(-np.maximum(time - 0.3e-9, 0) / 6e-9))

    # the swing's charge at its first two harmonics, from zero as the swing starts
    omega = 2 * np.pi * hertz
    charge += ripple / omega * (np.sin(omega * time) + 0.3 * np.sin(2 * omega * time))
    return time, np.gradient(charge, time)


@pytest.mark.parametrize("ripple", [0.0, 2e-3])
def test_settled_capacitance_known(ripple):
    print(f"190 fF settling with 6 ns reads 190 fF under {ripple * 1e3:g} mA of swing current, 380 fF twice that")
    time, drawn = step_charge(190e-15, ripple=ripple)
    assert measure.settled_capacitance(time, drawn, 0.1, 5.2e9, 6e-9) * 1e15 == pytest.approx(190, rel=0.005)
    time, drawn = step_charge(380e-15, ripple=ripple)
    assert measure.settled_capacitance(time, drawn, 0.1, 5.2e9, 6e-9) * 1e15 == pytest.approx(380, rel=0.005)
    print("the current's sign swapped reads a negative capacitance")
    assert measure.settled_capacitance(time, -drawn, 0.1, 5.2e9, 6e-9) * 1e15 == pytest.approx(-380, rel=0.005)


def test_a_charge_still_rising_is_refused():
    print("a ramp current's charge never settles and is refused")
    time = np.arange(0, 12e-9, 4e-12)
    with pytest.raises(measure.MeasureError):
        measure.settled_capacitance(time, np.full_like(time, 2e-6), 0.1, 5.2e9, 6e-9)


@pytest.mark.parametrize("case", ["short", "unequal", "not finite", "no span", "no frequency"])
def test_settled_capacitance_refuses_bad_input(case):
    print(f"settled capacitance refused: {case}")
    time, drawn = step_charge(190e-15)
    span, hertz = 0.1, 5.2e9
    if case == "short":
        time, drawn = time[time < 7e-9], drawn[time < 7e-9]
    elif case == "unequal":
        drawn = drawn[:-3]
    elif case == "not finite":
        drawn[100] = np.nan
    elif case == "no span":
        span = 0.0
    else:
        hertz = 0.0
    with pytest.raises(measure.MeasureError):
        measure.settled_capacitance(time, drawn, span, hertz, 6e-9)

