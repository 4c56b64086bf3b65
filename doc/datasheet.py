"""Reuna datasheet generator"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold"]
PLOTS = [
    ("Tuning curves at tt", "tuning_tt.png"),
    ("Lock transient at tt", "lock_tt.png"),
    ("Phase noise by source at tt", "phase_noise_tt.png"),
    ("Drawn bank", "bank_layout.png"),
]
POWER = [
    ("oscillator core, trimmed code", "osc", "power_core_mw"),
    ("output buffer with its oscillator share", "buffer", "power_mw"),
    ("CML divide-by-2", "cml_div2", "cml_div2_power_mw"),
    ("charge pump", "cp", "power_mw"),
]
PINS = {
    "ref_in": "reference input, 156.25 MHz",
    "clk_p": "5.0 GHz clock output, CML",
    "clk_n": "5.0 GHz clock output, CML",
    "clk_logic": "reference halved, 78.125 MHz",
    "fb": "feedback divider output",
    "amp_ok": "amplitude above the detector threshold",
    "in_window": "reference and feedback edges inside the lock window",
    "vt_low": "vtune below its low threshold",
    "vt_high": "vtune above its high threshold",
    "band0": "bank code, bit 0", "band1": "bank code, bit 1", "band2": "bank code, bit 2", "band3": "bank code, bit 3",
    "b0": "bias code, bit 0", "b1": "bias code, bit 1", "b2": "bias code, bit 2", "b3": "bias code, bit 3",
    "b4": "bias code, bit 4",
    "icp0": "pump code, bit 0", "icp1": "pump code, bit 1",
    "cal": "hold vtune at vt_hold",
    "hold": "pump off",
    "en": "analog enable",
    "vdd": "1.8 V supply",
    "vss": "ground",
}


class DatasheetError(Exception):
    pass


def read_rows(config):
    """Rows of a configuration and its includes, in order, with their bench, limits and words."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    if "include" in data:
        rows += read_rows(data["include"])
    for spec in data.get("spec", []):
        rows.append(spec)
    return rows


def read_values(path):
    """Map row name to a list of (where, value, unit, netlist)."""
    if not path.is_file():
        raise DatasheetError(f"no values file at {path}")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise DatasheetError(f"{path}: unreadable record {record}") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_status(path):
    """Map a row's words to its status in the tool's table."""
    if not path.is_file():
        raise DatasheetError(f"no table at {path}")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: unreadable line {line!r}")
        status[cells[0]] = cells[7]
    return status


def bench_figures(folder):
    """Every 'name = number' line a bench printed, from its run or command log."""
    figures = {}
    for name in ("run.log", "command.log"):
        path = folder / name
        if path.is_file():
            for match in re.finditer(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", path.read_text(), re.M):
                figures[match.group(1)] = float(match.group(2))
    return figures


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def bank_benches(config):
    """Benches whose decks hold the drawn bank, and so simulate its extraction."""
    data = tomllib.loads((ROOT / config).read_text())
    found = set()
    for bench in data.get("bench", []):
        if "deck" in bench:
            if re.search(r"^x\S+ .* bank\s*$", (ROOT / bench["deck"]).read_text(), re.M):
                found.add(bench["name"])
        elif "bank" in bench.get("cell", []):
            found.add(bench["name"])
    return found


def source_text(row, records, with_bank):
    netlists = sorted({record[3] for record in records})
    if row["figure"].startswith("flow."):
        return "the controller routed by the stock flow"
    if netlists == ["configured"]:
        return "RTL with the real-number models"
    if "layout" in netlists:
        drawn = "extracted bank"
    elif "schematic" in netlists:
        drawn = "schematic with the extracted bank" if row["figure"].split(".")[0] in with_bank else "schematic"
    else:
        drawn = ", ".join(netlists)
    about = row.get("about", "")
    if "model estimate" in about:
        return f"model estimate, blocks from the {drawn}"
    if about.rstrip().endswith("model") or "; model" in about:
        return f"model, blocks from the {drawn}"
    return drawn


def corner_cells(records):
    """The value at each corner, the worst of its samples or temperatures as a range."""
    cells = []
    for corner in CORNERS:
        found = [value for where, value, _, _ in records if where.split(" ")[0] == corner]
        if not found:
            cells.append("")
        elif len(found) == 1:
            cells.append(f"{found[0]:.4g}")
        else:
            cells.append(f"{min(found):.4g} to {max(found):.4g}")
    return cells


def rows_table(rows, values, status, bench_of, with_bank):
    lines = ["| Row | Limit | tt | ss_hot | ff_cold | Source | Bench | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        records = values.get(row["name"], [])
        bench = bench_of(row)
        state = status.get(row.get("about", ""), "")
        if not records:
            lines.append(f"| {row['name']} | {limit_text(row)} | | | | | {bench} | {state or 'not measured'} |")
            continue
        cells = corner_cells(records)
        lines.append(f"| {row['name']} | {limit_text(row)} | {' | '.join(cells)} | {source_text(row, records, with_bank)} | {bench} | {state} |")
    return lines


def section(text, heading):
    """One section of a Markdown file, without its heading."""
    match = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not match:
        raise DatasheetError(f"no section {heading!r}")
    return match.group(1).strip()


def top_ports():
    text = (ROOT / "spice/reuna.sp").read_text()
    match = re.search(r"^\.subckt reuna (.*?)\n(?!\+)", text, re.M | re.S)
    if not match:
        raise DatasheetError("spice/reuna.sp holds no subckt reuna")
    ports = match.group(1).replace("\n+", " ").split()
    missing = [port for port in ports if port not in PINS]
    if missing:
        raise DatasheetError(f"no description for the top's pins {missing}")
    return ports


def bench_text(row):
    bench = row["figure"].split(".")[0]
    if row["figure"] == "loop.phase_error_ps":
        return "loop, settling and transistor runs"
    return bench


def build(run, name):
    reuna_rows = read_rows("signoff/reuna.toml")
    bank_rows = read_rows("signoff/bank.toml")
    reuna_values = read_values(run / "reuna/spec/values.csv")
    bank_values = read_values(run / "bank/spec/values.csv")
    status = read_status(run / "reuna/spec/table.md") | read_status(run / "bank/spec/table.md")
    reuna_report = json.loads((run / "reuna/report.json").read_text())
    bank_report = json.loads((run / "bank/report.json").read_text())

    out = ["# Reuna datasheet", ""]
    out.append("This datasheet is generated by `doc/datasheet.py` from the sign-off run's `spec/table.md`, `spec/values.csv` "
               "and bench logs, so edit the generator, not this file. "
               f"It comes from `signoff run signoff/reuna.toml` ({reuna_report['verdict']}) and "
               f"`signoff run signoff/bank.toml` ({bank_report['verdict']}), {name}.")
    out.append("")
    out.append("Reuna is a 5.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a 156.25 MHz reference by 32 "
               "with a switching current-source LC oscillator on a 1:2 transformer tank, a 4-bit MIM bank and pfet varactors. "
               "The bank is drawn and every bench that holds it simulates its extraction. The other blocks are simulated "
               "from their schematics.")
    out += ["", "## Results", ""]
    out.append("Each row is judged at every corner: tt (1.8 V, 27 C), ss_hot (1.71 V, 125 C, passives high) and ff_cold "
               "(1.89 V, -40 C, passives low). A range in a cell spans the mismatch samples or temperatures of that corner. "
               "A row listed in `signoff/pending` is open, with its reason there.")
    out.append("")
    with_bank = bank_benches("signoff/reuna.toml")
    out += rows_table(reuna_rows, reuna_values, status, bench_text, with_bank)
    out.append("")
    out += rows_table(bank_rows, bank_values, status, bench_text, with_bank)

    out += ["", "## Plots", ""]
    for title, name in PLOTS:
        if not (ROOT / "doc" / name).is_file():
            raise DatasheetError(f"no plot doc/{name}")
        out.append(f"![{title}]({name})")
        out.append("")

    out += ["## Area", ""]
    area = bank_report["figures"].get("bank.area_um2")
    if area is None:
        raise DatasheetError("the bank's run reports no area")
    flow = bench_figures(run / "reuna/spec/flow/tt")
    out.append("| Block | Area | Source |")
    out.append("|---|---|---|")
    out.append(f"| bank | {area:,.0f} um² | LVS of the drawn bank |")
    if "core_area_um2" in flow:
        out.append(f"| reuna_ctrl | {flow['core_area_um2']:,.0f} um² | core of the routed controller (bench flow) |")
    out.append("| other analog blocks, coils | not drawn | |")

    out += ["", "## Power at tt", ""]
    out.append("| Part | Power | Bench |")
    out.append("|---|---|---|")
    for title, bench, name in POWER:
        figures = bench_figures(run / "reuna/spec" / bench / "tt")
        if name not in figures:
            raise DatasheetError(f"bench {bench} printed no {name} at tt")
        source = "schematic with the extracted bank" if bench in with_bank else "schematic"
        out.append(f"| {title} | {figures[name]:.3f} mW | {bench}, {source} |")
    loop = bench_figures(run / "reuna/spec/loop/tt")
    for name in ("analog_power_mw", "logic_power_mw", "power_mw"):
        if name not in loop:
            raise DatasheetError(f"bench loop printed no {name} at tt")
    out.append(f"| every analog block in lock | {loop['analog_power_mw']:.2f} mW | loop, transistor run |")
    out.append(f"| controller, Yosys estimate | {loop['logic_power_mw']:.2f} mW | loop |")
    if "power_mw" in flow:
        out.append(f"| controller, flow's power report | {flow['power_mw']:.2f} mW | flow |")
    out.append(f"| total in lock (row power) | {loop['power_mw']:.2f} mW | loop |")
    out.append("")
    out.append("Each block's own figure comes from its bench with its real load, so the parts overlap and do not add up to the total.")

    out += ["", "## Pins of the analog top", ""]
    out.append("| Pin | Function |")
    out.append("|---|---|")
    for port in top_ports():
        out.append(f"| `{port}` | {PINS[port]} |")

    controller = (ROOT / "rtl/README.md").read_text()
    out += ["", "## Pins of the controller", "", section(controller, "Ports")]
    out += ["", "## Register map", "", section(controller, "Registers"), ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from a sign-off run folder.")
    parser.add_argument("run", type=Path, help="folder holding reuna/ and bank/ of a signoff run, e.g. build/signoff")
    parser.add_argument("name", help="the run, as the datasheet names it, e.g. 'CI in a fresh clone of 1a2b3c4 on 2026-12-21'")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet.md")
    options = parser.parse_args()
    print(f"datasheet.py: reading {options.run}", flush=True)
    try:
        text = build(options.run, options.name)
    except (DatasheetError, OSError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"datasheet.py: {error}")
    options.out.write_text(text)
    print(f"datasheet.py: wrote {options.out}", flush=True)


if __name__ == "__main__":
    main()
