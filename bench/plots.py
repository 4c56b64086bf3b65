#!/usr/bin/env python3
"""Reuna plots"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"


def figures(log):
    """Every 'name = value' line of a bench log."""
    if not log.is_file():
        sys.exit(f"plots.py: {log} is missing; run the bench first")
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log.read_text()):
        found[name] = float(value)
    return found


def tuning(corner="tt"):
    """Frequency of every bank code against vtune, from the oscillator bench."""
    values = figures(RUNS / "reuna.sim.osc" / "spec" / "osc" / corner / "run.log")
    curves = {}
    for name, value in values.items():
        match = re.fullmatch(r"f_code(\d+)_v([\d.p]+)_ghz", name)
        if match:
            curves.setdefault(int(match[1]), []).append((float(match[2].replace("p", ".")), value))
    if len(curves) != 16:
        sys.exit(f"plots.py: the oscillator bench gave {len(curves)} codes, not 16")
    figure, axis = plot.subplots(figsize=(5, 3.6), dpi=90)
    for code, points in sorted(curves.items()):
        points.sort()
        axis.plot([point[0] for point in points], [point[1] for point in points], marker=".", linewidth=1, label=str(code))
    axis.axhspan(4.9, 5.1, color="0.9", zorder=0)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Tuning curves, 16 bank codes, oscillator bench, schematic, {corner}", fontsize=9)
    axis.legend(fontsize=5, ncol=2, title="code", title_fontsize=6, loc="center left", bbox_to_anchor=(1, 0.5))
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / f"tuning_{corner}.png")
    print(f"wrote doc/tuning_{corner}.png")


def lock(corner="tt", folder=None):
    """Edge error and vtune after the phase step, from both runs of the loop bench."""
    folder = Path(folder) if folder else RUNS / "reuna.sim.loop" / "spec" / "loop" / corner
    runs = [("settling run, fitted oscillator and dividers", folder / "phase_error.txt"),
            ("every block on transistors", folder / "phase_error_transistors.txt")]
    for _, path in runs:
        if not path.is_file():
            sys.exit(f"plots.py: {path} is missing; run the loop bench first")
    figure, (upper, lower) = plot.subplots(2, 1, figsize=(5, 4), dpi=90, sharex=True)
    for label, path in runs:
        table = np.loadtxt(path, ndmin=2)
        upper.plot(table[:, 0] * 1e6, table[:, 1] * 1e12, marker=".", markersize=3, linewidth=1, label=label)
        lower.plot(table[:, 0] * 1e6, table[:, 2], linewidth=1)
    upper.axhline(50, color="0.6", linewidth=0.8)
    upper.axhline(-50, color="0.6", linewidth=0.8)
    upper.set_ylabel("fb - ref edge (ps)")
    upper.set_title(f"Loop after a 300 ps step, schematic, {corner}", fontsize=9)
    upper.legend(fontsize=7)
    lower.set_ylabel("vtune (V)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / f"lock_{corner}.png")
    print(f"wrote doc/lock_{corner}.png")


if __name__ == "__main__":
    # an optional argument names the loop bench's run folder, for example one left by signoff run
    tuning()
    lock(folder=sys.argv[1] if len(sys.argv) > 1 else None)
