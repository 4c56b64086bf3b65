"""CPU report of the spec benches"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path


class ReportError(ValueError):
    pass


CPU_LINE = re.compile(r"^\s*(tuning_cpu_minutes|cpu_minutes)\s*=(.*)$")
SAMPLE = re.compile(r"_sample_(\d+)$")
CORNER_ORDER = ("tt", "ss_hot", "ff_cold")
LOGS = ("command.log", "run.log")

# budget lines a run
PER_CORNER = {"blocks": 17.0, "loop": 18.0, "pump": 3.0, "osc": 3.0}
PER_SAMPLE = {"pump": 1.2}
TUNING_PER_CORNER = 13.0

# budget lines summed over every run of their benches
GROUPS = (
    ("other block decks", ("bias", "ampdet", "cml_div2", "div16", "pfd", "cp", "buffer"), 8.0),
    ("logic and flow", ("logic", "flow"), 8.0),
)

BENCH_ORDER = ("blocks", "loop", "pump", "osc") + tuple(name for _, names, _ in GROUPS for name in names)


@dataclass
class Run:
    bench: str
    label: str
    log: Path
    minutes: float = None
    tuning_minutes: float = None
    lines: int = 0

    @property
    def is_deck(self):
        return self.log.name == "run.log"

    @property
    def source(self):
        if self.is_deck:
            return f"sum of {counted(self.lines, 'line')} in run.log"
        return "last in command.log"


def counted(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def read_figure(text, label):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{label}: '{text}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise ReportError(f"{label}: '{text}' is not a CPU time")
    return value


def read_log(run):
    """Take the CPU figures of one run's log: the last of a command bench, the sum of a deck bench."""
    if not run.log.is_file():
        raise ReportError(f"{run.log}: the run's command is there but its log is missing")
    text = run.log.read_text(errors="replace")
    figures = {"cpu_minutes": [], "tuning_cpu_minutes": []}
    for number, line in enumerate(text.splitlines(), 1):
        match = CPU_LINE.match(line)
        if match:
            name, value = match.group(1), match.group(2).strip()
            figures[name].append(read_figure(value, f"{run.log}:{number}"))

    run.lines = len(figures["cpu_minutes"])
    if figures["cpu_minutes"]:
        run.minutes = sum(figures["cpu_minutes"]) if run.is_deck else figures["cpu_minutes"][-1]
    if figures["tuning_cpu_minutes"]:
        run.tuning_minutes = figures["tuning_cpu_minutes"][-1]
    return run


def run_key(run):
    sample = SAMPLE.search(run.label)
    corner = SAMPLE.sub("", run.label)
    corner_rank = CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)
    return (corner_rank, corner, int(sample.group(1)) if sample else 0, run.label)


def bench_key(bench):
    return (BENCH_ORDER.index(bench) if bench in BENCH_ORDER else len(BENCH_ORDER), bench)


def find_runs(folder):
    """Every run folder below FOLDER/BENCH, which holds a command.log or a run.log and its command."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"{folder}: no such folder")

    runs = []
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        pending = [bench]
        while pending:
            current = pending.pop()
            logs = [current / name for name in LOGS
                    if (current / name).is_file() or (current / f"{name}.cmd").is_file()]
            if logs:
                label = current.relative_to(bench).as_posix() if current != bench else "all"
                runs.append(Run(bench.name, label, logs[0]))
                continue
            pending.extend(path for path in current.iterdir() if path.is_dir())
    if not runs:
        raise ReportError(f"{folder}: no run folder holds a command.log or a run.log")
    return sorted(runs, key=lambda run: (bench_key(run.bench), run_key(run)))


def group_of(bench):
    for name, members, _ in GROUPS:
        if bench in members:
            return name
    return None


def shown(minutes):
    return "not printed" if minutes is None else f"{minutes:.2f}"


def verdict(minutes, limit):
    return "over" if minutes is not None and limit is not None and minutes > limit else ""


def rows(runs):
    """Table rows: bench, run, CPU-minutes, source, plan's line, verdict."""
    table = []
    for run in runs:
        sample = SAMPLE.search(run.label) is not None
        group = group_of(run.bench)
        if group:
            limit, line = None, f"in {group}"
        elif sample and run.bench in PER_SAMPLE:
            limit = PER_SAMPLE[run.bench]
            line = f"{limit:g} a sample"
        elif not sample and run.bench in PER_CORNER:
            limit = PER_CORNER[run.bench]
            line = f"{limit:g} a corner"
        else:
            limit, line = None, "none"
        table.append((run.bench, run.label, shown(run.minutes), run.source, line, verdict(run.minutes, limit)))

        if run.bench == "blocks":
            table.append(("blocks tuning", run.label, shown(run.tuning_minutes), "last in command.log",
                          f"{TUNING_PER_CORNER:g} a corner", verdict(run.tuning_minutes, TUNING_PER_CORNER)))

    # add the summed lines
    for name, members, limit in GROUPS:
        members_run = [run for run in runs if run.bench in members]
        if not members_run:
            continue
        printed = [run.minutes for run in members_run if run.minutes is not None]
        missing = len(members_run) - len(printed)
        total = sum(printed) if printed else None
        source = f"sum of {counted(len(printed), 'run')}"
        if missing:
            source += f", {missing} not printed"
        table.append((name, "all runs", shown(total), source, f"{limit:g} in all", verdict(total, limit)))
    return table


def format_table(table):
    header = ("Bench", "Run", "CPU-minutes", "Read from", "Plan's line", "Verdict")
    widths = [max(len(row[column]) for row in (header, *table)) for column in range(len(header))]

    def line(cells):
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + " |"

    rule = "|" + "|".join("-" * (width + 2) for width in widths) + "|"
    return "\n".join([line(header), rule, *(line(row) for row in table)])


def report(folder):
    runs = find_runs(folder)
    print(f"cpu report: {counted(len(runs), 'run folder')} under {folder}", flush=True)
    for run in runs:
        read_log(run)
        tuning = f", tuning {shown(run.tuning_minutes)}" if run.bench == "blocks" else ""
        print(f"  {run.bench}/{run.label}: {shown(run.minutes)}{tuning} ({run.source})", flush=True)
    table = rows(runs)
    print()
    print(format_table(table))
    return table


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_report.py SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        report(argv[1])
    except (ReportError, OSError) as error:
        print(f"cpu report failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
