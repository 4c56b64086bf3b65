#!/usr/bin/env python3
"""Reuna loop dynamics"""

import argparse
import math
from dataclasses import dataclass

import numpy as np


@dataclass
class Loop:
    """A type-II charge-pump loop with a second-order filter and the detector's sampling delay."""

    icp: float = 200e-6       # A
    kvco: float = 160e6       # Hz/V
    divide: int = 32
    resistor: float = 16e3    # ohm
    c1: float = 15e-12        # F
    c2: float = 0.25e-12      # F
    delay: float = 3.2e-9     # s, half a reference period

    def filter(self, s):
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        return (1 + s * self.resistor * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.resistor * series))

    def open_loop(self, hertz):
        """Gain from the detector's phase error back to the divided phase."""
        s = 2j * np.pi * np.asarray(hertz, float)
        return self.icp * self.kvco * self.filter(s) / (self.divide * s) * np.exp(-s * self.delay)

    def closed_loop(self, hertz):
        """Output phase over reference phase, normalised to one at low frequency."""
        gain = self.open_loop(hertz)
        return gain / (1 + gain)


def grid(low=1e3, high=1e9, points=20001):
    return np.logspace(math.log10(low), math.log10(high), points)


def crossover(loop):
    """Frequency where the open-loop gain falls through one, refined by bisection."""
    hertz = grid()
    magnitude = np.abs(loop.open_loop(hertz))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the open-loop gain never crosses one inside 1 kHz to 1 GHz")
    low, high = hertz[below[0] - 1], hertz[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop.open_loop(middle)) > 1 else (low, middle)
    return math.sqrt(low * high)


def phase_margin(loop):
    """180 degrees plus the open-loop phase at crossover, the sampling delay included."""
    return 180 + math.degrees(np.angle(loop.open_loop(crossover(loop))))


def bandwidth(loop):
    """Highest frequency at which the closed loop is still within 3 dB of its low-frequency gain."""
    hertz = grid()
    magnitude = np.abs(loop.closed_loop(hertz))
    above = np.nonzero(magnitude >= 1 / math.sqrt(2))[0]
    if above.size == 0 or above[-1] == hertz.size - 1:
        raise ValueError("the closed loop has no -3 dB point inside 1 kHz to 1 GHz")
    low, high = hertz[above[-1]], hertz[above[-1] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop.closed_loop(middle)) >= 1 / math.sqrt(2) else (low, middle)
    return math.sqrt(low * high)


def main():
    parser = argparse.ArgumentParser(description="closed-loop bandwidth and phase margin of the Reuna loop")
    parser.add_argument("--kvco", type=float, default=160e6, help="oscillator gain, Hz/V")
    parser.add_argument("--icp", type=float, default=200e-6, help="pump current, A")
    parser.add_argument("--resistor", type=float, default=16e3)
    parser.add_argument("--c1", type=float, default=15e-12)
    parser.add_argument("--c2", type=float, default=0.25e-12, help="C2 plus the varactor and pump capacitance on vtune")
    options = parser.parse_args()
    loop = Loop(icp=options.icp, kvco=abs(options.kvco), resistor=options.resistor, c1=options.c1, c2=options.c2)
    print(f"crossover_mhz = {crossover(loop) / 1e6:.3f}")
    print(f"bandwidth_mhz = {bandwidth(loop) / 1e6:.3f}")
    print(f"phase_margin_deg = {phase_margin(loop):.2f}")


if __name__ == "__main__":
    main()
