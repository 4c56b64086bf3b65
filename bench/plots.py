#!/usr/bin/env python3
"""Reuna plots"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"


def source(folder):
    """Which bank the run simulated, read from the cells it was given."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise SystemExit(f"plots.py: no cells.spice in {folder}")
    return "extracted bank" if "extracted by Magic" in cells.read_text() else "schematic"


def tuning(corner="tt", folder=None):
    """Frequency of every bank code against vtune, from the tuning curves that bench blocks wrote."""
    folder = Path(folder) if folder else RUNS / "reuna.sim.blocks" / "spec" / "blocks" / corner
    path = folder / "tuning.txt"
    if not path.is_file():
        sys.exit(f"plots.py: {path} is missing; run bench blocks first")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 3 or len(set(table[:, 0].astype(int))) != 16:
        sys.exit(f"plots.py: {path} does not hold 16 bands of vtune and frequency")
    marks = window_marks(path)
    figure, axis = plot.subplots(figsize=(5, 3.6), dpi=90)
    for code in range(16):
        rows = table[table[:, 0].astype(int) == code]
        rows = rows[np.argsort(rows[:, 1])]
        axis.plot(rows[:, 1], rows[:, 2] / 1e9, marker=".", linewidth=1, label=str(code))
    axis.axhspan(4.9, 5.1, color="0.9", zorder=0)

    # mark vt_hold, the span above its upper point, and the comparators' window
    hold = marks["vt_hold_v"]
    axis.axvline(hold, color="0.3", linewidth=0.8, linestyle="--")
    axis.axvspan(hold + 0.12, table[:, 1].max(), color="#fde8c8", zorder=0)
    for name in ("vt_low_v", "vt_high_v"):
        if name in marks:
            axis.axvline(marks[name], color="0.5", linewidth=0.8, linestyle=":")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Settled tuning points, 16 bank codes, loaded tank, {source(folder)}, {corner}\n"
                   "dashed: vt_hold; shaded: above vt_hold + 0.12 V; dotted: vt_low and vt_high", fontsize=8)
    axis.legend(fontsize=5, ncol=2, title="code", title_fontsize=6, loc="center left", bbox_to_anchor=(1, 0.5))
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / f"tuning_{corner}.png")
    print(f"wrote doc/tuning_{corner}.png")


def window_marks(path):
    """vt_hold, and vt_low and vt_high where given, from the tuning file's "# name value" lines."""
    marks = {}
    for line in Path(path).read_text().splitlines():
        words = line.lstrip("# ").split()
        if line.startswith("#") and len(words) == 2 and words[0] in ("vt_hold_v", "vt_low_v", "vt_high_v"):
            try:
                marks[words[0]] = float(words[1])
            except ValueError:
                sys.exit(f"plots.py: {path} has a garbled line: {line!r}")
    if "vt_hold_v" not in marks:
        sys.exit(f"plots.py: {path} gives no vt_hold_v line")
    return marks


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
    upper.set_title(f"Loop after a 300 ps step, {source(folder)}, {corner}", fontsize=9)
    upper.legend(fontsize=7)
    lower.set_ylabel("vtune (V)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / f"lock_{corner}.png")
    print(f"wrote doc/lock_{corner}.png")


if __name__ == "__main__":
    # optional arguments name the run folders of bench blocks and bench loop, for example ones left by signoff run
    tuning(folder=sys.argv[1] if len(sys.argv) > 1 else None)
    lock(folder=sys.argv[2] if len(sys.argv) > 2 else None)
