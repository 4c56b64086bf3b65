"""ngspice runs for the benches"""

import os
import re
import resource
import subprocess
import time
from pathlib import Path

from pll_measure import MeasureError

ERROR_PATTERN = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                           r"interrupted due to error|no such vector|could not find|is not available")


def run_deck(folder, name, text, minutes=None, attempts=1):
    """Write a deck into folder, run it in ngspice, and return what it printed; any ngspice error fails.

    Notes on stderr go to their own file, because one can land in the middle of a printed figure line. Some
    operating points at ss_hot and ff_cold stalled after every stepping method failed, and the same deck
    converged at once when run again, so a caller may allow more than one attempt of limited minutes.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    for attempt in range(1, attempts + 1):
        print(f"  {name}: ngspice started", flush=True)
        started = time.time()
        try:
            with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as notes:
                result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=notes,
                                        timeout=minutes * 60 if minutes else None)
            break
        except subprocess.TimeoutExpired:
            print(f"  {name}: no result after {minutes} min, attempt {attempt} of {attempts}", flush=True)
    else:
        raise MeasureError(f"{name}: ngspice gave no result in {attempts} attempts of {minutes} min")
    printed = (folder / f"{name}.log").read_text(errors="replace")
    found = ERROR_PATTERN.search(printed + (folder / f"{name}.err").read_text(errors="replace"))
    if result.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit {result.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({reason}); see {folder / (name + '.log')}")
    print(f"  {name}: done in {(time.time() - started) / 60:.1f} min", flush=True)
    return printed, time.time() - started


def workers(wanted):
    """Parallel runs a bench may start: signoff already runs one bench a core, so a bench takes a quarter of them."""
    return max(1, min(int(wanted), (os.cpu_count() or 1) // 4))


def cpu_minutes():
    """User and system CPU minutes of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
