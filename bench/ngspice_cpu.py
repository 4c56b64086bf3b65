"""ngspice run CPU time"""

import os
import sys
from pathlib import Path


class StatError(Exception):
    pass


def stat_fields(text):
    """The fields of a /proc stat line after the command name, which may itself hold spaces and brackets."""
    if ")" not in text:
        raise StatError(f"not a stat line: {text[:60]!r}")
    fields = text.rsplit(")", 1)[1].split()
    if len(fields) < 13 or not all(field.lstrip("-").isdigit() for field in fields[1:13]):
        raise StatError(f"a stat line without its process and time fields: {text[:60]!r}")
    return fields


def read_stat(pid):
    path = Path(f"/proc/{pid}/stat")
    if not path.is_file():
        raise StatError(f"no process {pid}")
    return stat_fields(path.read_text())


def parent_of(pid):
    return int(read_stat(pid)[1])


def cpu_seconds(pid):
    """User and system CPU seconds that a process has used so far."""
    fields = read_stat(pid)
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def main():
    # ngspice's shell command runs this through sh, so ngspice is the parent of this script's parent
    try:
        simulator = parent_of(os.getppid())
        seconds = cpu_seconds(simulator)
    except (StatError, ValueError) as error:
        print(f"ngspice_cpu.py: {error}", file=sys.stderr)
        return 1
    print(f"\ncpu_minutes = {seconds / 60:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
