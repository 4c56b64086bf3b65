"""Oscillator bench CPU time"""

import math
import os
import re
import sys
from pathlib import Path

LOG = "run.log"

# ngspice 45 answers rusage totalcputime with its elapsed time
TOTAL = re.compile(r"^Total (CPU|elapsed) time \(seconds\) = (\S+)\s*$")


class ReadError(Exception):
    pass


def read_seconds(path):
    """Return (kind, seconds) from the last rusage line of an ngspice log, kind 'CPU' or 'elapsed'."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"no log at {path}")
    found = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = TOTAL.match(line.strip())
        if match:
            found = (number, match[1], match[2])
    if found is None:
        raise ReadError(f"{path.name} holds no 'Total CPU time' line from ngspice's rusage")

    # check the number before it is used
    number, kind, text = found
    try:
        seconds = float(text)
    except ValueError:
        raise ReadError(f"{path.name} line {number}: not a number: {text!r}") from None
    if not math.isfinite(seconds) or seconds <= 0:
        raise ReadError(f"{path.name} line {number}: not a positive time: {text!r}")
    return kind, seconds


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    else:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / LOG
    print(f"osc cpu: reading {path}", flush=True)
    try:
        kind, seconds = read_seconds(path)
    except ReadError as problem:
        print(f"osc cpu failed: {problem}", file=sys.stderr)
        return 1

    # The run has one thread, so its elapsed time bounds its CPU time from above.
    if kind == "elapsed":
        print("osc cpu: ngspice gave its elapsed time, an upper bound on its CPU time", flush=True)
    print(f"cpu_minutes_bound = {seconds / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
