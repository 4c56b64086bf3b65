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
