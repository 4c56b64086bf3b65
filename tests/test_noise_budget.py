"""Noise budget tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop as model  # noqa: E402

FREQUENCY = 5.0e9


def flat(level_dbc):
    offsets = np.logspace(3, 9, 61)
    return offsets, np.full(offsets.size, level_dbc)


def test_flat_density_gives_its_jitter():
    print("budget: a flat -120 dBc/Hz from 10 kHz to 100 MHz")
    offsets, dbc = flat(-120.0)
    expected = math.sqrt(2 * 1e-12 * (1e8 - 1e4)) / (2 * math.pi * FREQUENCY)
    assert model.integrate(offsets, dbc, FREQUENCY) == pytest.approx(expected, rel=1e-6)


def test_double_density_moves_jitter_by_root_two():
    print("budget: twice the density")
    offsets, dbc = flat(-120.0)
    once = model.integrate(offsets, dbc, FREQUENCY)
    twice = model.integrate(offsets, dbc + 10 * math.log10(2), FREQUENCY)
    assert twice / once == pytest.approx(math.sqrt(2), rel=1e-9)


def test_integral_needs_the_whole_band():
    print("budget: a spectrum that stops short or holds a gap")
    offsets = np.logspace(5, 9, 41)
    with pytest.raises(ValueError):
        model.integrate(offsets, np.full(41, -120.0), FREQUENCY)
    offsets, dbc = flat(-120.0)
    dbc[10] = float("nan")
    with pytest.raises(ValueError):
        model.integrate(offsets, dbc, FREQUENCY)


def test_noise_factor_of_the_book_example():
    print("budget: F with the book's figures, about 5.3 dB")
    factor = model.noise_factor(1.0, 0.75, 1.4, 1.4, 2.15)
    assert factor == pytest.approx(1.75 * (1 + 1.4 / 4.3 + 1.4 / 2.3), rel=1e-12)
    assert 10 * math.log10(factor) == pytest.approx(5.3, abs=0.05)
    with pytest.raises(ValueError):
        model.noise_factor(1.0, 0.75, 1.4, 1.4, 1.0)


def test_effective_conductance():
    print("budget: X[0] - X[2] of known conductances")
    phase = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    assert model.effective(phase, np.full(24, 3e-3)) == pytest.approx(3e-3, rel=1e-9)
    assert model.effective(phase, 3e-3 * np.cos(2 * phase)) == pytest.approx(-1.5e-3, rel=1e-2)
    assert model.effective(phase, 3e-3 * np.sin(phase) ** 2) == pytest.approx(3e-3 * 0.75, rel=1e-2)


def test_book_expression_matches_leeson_form():
    print("budget: the book's 1/f2 expression against kT F Rin / (Q V)^2")
    offsets = np.array([1e5, 1e6])
    dbc, parts = model.book_phase_noise(offsets, 3.0, 400.0, 8.0, 0.8, 2e-3, 1.8, 27.0, FREQUENCY)
    expected = 10 * np.log10(model.BOLTZMANN * 300.15 * 3.0 * 400.0 / (8.0 * 0.8) ** 2 * (FREQUENCY / offsets) ** 2)
    assert dbc == pytest.approx(expected, abs=1e-9)
    assert dbc[0] - dbc[1] == pytest.approx(20.0, abs=1e-9)
    assert parts["alpha_v"] == pytest.approx(0.4 / 1.8)


def test_isf_parts_of_known_functions():
    print("budget: rms and dc of a sine and of a sine with an offset")
    phase = np.linspace(0, 2 * math.pi, 40, endpoint=False)
    rms, dc = model.isf_parts(phase, np.sin(phase))
    assert rms == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert dc == pytest.approx(0.0, abs=1e-9)
    rms, dc = model.isf_parts(phase, 0.3 + np.sin(phase))
    assert dc == pytest.approx(0.3, rel=1e-6)
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=1e-3)


def test_kick_shift_through_a_drift():
    print("budget: a 0.4 ps step under a drifting frequency")
    count = np.arange(60)
    crossings = 200e-12 * count + 2e-16 * count ** 2
    crossings[count >= 30] += 0.4e-12
    kick = (crossings[29] + crossings[30]) / 2
    shift = model.kick_shift(crossings, kick, (crossings[15], crossings[29]), (crossings[30], crossings[45]))
    assert shift == pytest.approx(0.4e-12, abs=1e-16)
    with pytest.raises(ValueError):
        model.kick_shift(crossings, kick, (crossings[27], crossings[29]), (crossings[30], crossings[45]))


def test_isf_weighting_of_white_and_flicker():
    print("budget: one device's white and flicker noise through a known sensitivity")
    phase = np.linspace(0, 2 * math.pi, 48, endpoint=False)
    frequencies = np.logspace(3, 11, 81)
    device = {"node": "da", "phase": phase, "white": np.full(48, 1e-22), "frequencies": frequencies,
              "flicker": np.array([1e-16 / frequencies] * 48)}
    sensitivity = 1e13 * (0.2 + np.sin(phase))
    offsets = np.array([1e4, 1e6])
    white, flicker = model.isf_phase_noise(offsets, phase, sensitivity, [device], 1e30, 27.0)
    omega = 2 * math.pi * offsets
    assert white == pytest.approx(10 * np.log10(1e26 * (0.04 + 0.5) * 1e-22 / (2 * omega ** 2)), abs=0.02)
    assert flicker == pytest.approx(10 * np.log10((1e13 * 0.2) ** 2 * 1e-16 / offsets / (2 * omega ** 2)), abs=0.02)


def test_reference_assumption():
    print("budget: the assumed crystal at 10 kHz and on its floor")
    assert model.reference_noise([1e4])[0] == pytest.approx(-140.0, abs=1e-9)
    assert model.reference_noise([1e8])[0] == pytest.approx(-150.0, abs=0.01)


def test_transfers_at_the_ends():
    print("budget: in-band and out-of-band limits of the transfers")
    loop = model.Loop(icp=100e-6, kvco=160e6, c2=0.45e-12)
    low, high = model.transfers(loop, np.array([1e3, 1e9])), None
    assert low["reference"][0] == pytest.approx(32 ** 2, rel=1e-3)
    assert low["pump"][0] == pytest.approx((32 * 2 * math.pi / 100e-6) ** 2, rel=1e-3)
    assert low["oscillator"][0] < 1e-4
    assert low["oscillator"][1] == pytest.approx(1.0, rel=1e-3)
    assert low["reference"][1] < 1e-3


def budget_inputs(oscillator_dbc=-200.0, pump=1e-40):
    offsets = np.logspace(3, 9, 61)
    return {
        "temp_c": 27.0, "frequency_hz": FREQUENCY,
        "oscillator": {"offsets_hz": offsets, "dbc": np.full(61, oscillator_dbc)},
        "pump": {"offsets_hz": offsets, "current_a2_per_hz": np.full(61, pump)},
        "divider": {"edge_jitter_s": 0.0},
        "reference": {"at_10k_dbc": -300.0, "floor_dbc": -300.0},
    }


def test_jitter_sums_sources_by_power():
    print("budget: an oscillator-dominated and a pump-dominated loop")
    loop = model.Loop(icp=100e-6, kvco=160e6, c2=0.45e-12)
    quiet = model.jitter(loop, budget_inputs(-200.0))
    noisy = model.jitter(loop, budget_inputs(-100.0))
    assert noisy["by_source"]["oscillator"] > 100 * quiet["by_source"]["oscillator"]
    pumped = model.jitter(loop, budget_inputs(-100.0, pump=1e-22))
    total = math.sqrt(sum(value ** 2 for value in pumped["by_source"].values()))
    assert pumped["jitter_ps"] == pytest.approx(total, rel=1e-3)
    assert pumped["by_source"]["pump"] > pumped["by_source"]["resistor"]


def test_jitter_refuses_missing_inputs():
    print("budget: missing or short inputs")
    loop = model.Loop()
    inputs = budget_inputs()
    del inputs["pump"]
    with pytest.raises(ValueError):
        model.jitter(loop, inputs)
    inputs = budget_inputs()
    inputs["oscillator"]["offsets_hz"] = np.logspace(5, 9, 61)
    with pytest.raises(ValueError):
        model.jitter(loop, inputs)


def test_kick_shift_apart_from_a_frequency_change():
    print("budget: a 0.4 ps step followed by a slow frequency change")
    count = np.arange(60)
    crossings = 200e-12 * count
    kick = (crossings[29] + crossings[30]) / 2
    crossings[count >= 30] += 0.4e-12 + 5e-15 * (crossings[count >= 30] - kick) / 200e-12
    shift = model.kick_shift(crossings, kick, (crossings[15], crossings[29]), (crossings[40], crossings[55]))
    assert shift == pytest.approx(0.4e-12, abs=1e-16)
    _, stretch = model.kick_response(crossings, kick, (crossings[15], crossings[29]), (crossings[40], crossings[55]))
    assert stretch == pytest.approx(5e-15, rel=1e-6)
