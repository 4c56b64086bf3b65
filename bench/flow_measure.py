"""Flow report figures"""

import json
import math
import re


class ReportError(ValueError):
    pass


# OpenSTA prints 1e30 when a corner has no constrained path at all
LARGEST_SLACK_NS = 1.0e3


def _number(text, label):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{label}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{label}: '{text}' is not finite")
    return value


def parse_sta(text):
    """Read the lines that flow/sta.tcl prints for one corner."""
    keys = ("worst_setup_ns", "worst_hold_ns", "setup_violations", "hold_violations",
            "cell_count", "cell_area_um2", "core_area_um2")
    found = {}
    corner = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "corner":
            corner = words[1]
        if len(words) >= 1 and words[0] in keys:
            if len(words) != 2:
                raise ReportError(f"garbled line '{line.strip()}'")
            if words[0] in found:
                raise ReportError(f"{words[0]} printed twice")
            found[words[0]] = _number(words[1], words[0])
    missing = [key for key in keys if key not in found]
    if corner is None:
        missing.insert(0, "corner")
    if missing:
        raise ReportError("timing report lacks " + ", ".join(missing))
    for key in ("worst_setup_ns", "worst_hold_ns"):
        if abs(found[key]) > LARGEST_SLACK_NS:
            raise ReportError(f"{key} = {found[key]:g}: no constrained path was timed")
    for key in ("setup_violations", "hold_violations", "cell_count"):
        if found[key] < 0 or found[key] != int(found[key]):
            raise ReportError(f"{key} = {found[key]:g} is not a count")
    if found["cell_count"] == 0 or found["core_area_um2"] <= 0:
        raise ReportError("the design holds no cells")
    found["corner"] = corner
    return found


def worst_slack(sta):
    """Worst of the setup and hold slack of one corner."""
    return min(sta["worst_setup_ns"], sta["worst_hold_ns"])


def parse_power(text):
    """Total power in watts from report_power."""
    header = re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.M)
    if not header:
        raise ReportError("power report has no table header")
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text[header.end():], re.M)
    if len(totals) != 1:
        raise ReportError(f"power report has {len(totals)} Total rows, expected 1")
    internal, switching, leakage, total = (
        _number(value, "power") for value in totals[0])
    if total <= 0:
        raise ReportError(f"total power {total:g} W is not positive")
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise ReportError("power components do not add up to the total")
    return total


def parse_metrics(text, keys):
    """Selected figures from an ORFS metrics JSON file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"metrics file is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("metrics file holds no table")
    values = {}
    for key in keys:
        if key not in metrics:
            raise ReportError(f"metrics file lacks {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{key} = {value!r} is not a number")
        values[key] = _number(value, key)
    return values


def count_drc_report(text):
    """Violations listed in a detailed-route DRC report."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


def route_violations(metrics_text, drc_text):
    """Violations of the final detailed route, from its metrics and report."""
    key = "detailedroute__route__drc_errors"
    count = parse_metrics(metrics_text, [key])[key]
    if count < 0 or count != int(count):
        raise ReportError(f"{key} = {count:g} is not a count")
    listed = count_drc_report(drc_text)
    if listed != int(count):
        raise ReportError(f"route metrics give {int(count)} violations, the report lists {listed}")
    return int(count)


def count_check_setup(text):
    """Warnings in a check_setup -verbose report; an empty report is clean."""
    lines = [line for line in text.splitlines() if line.strip()]
    warnings = [line for line in lines if line.startswith("Warning")]
    if lines and not warnings:
        raise ReportError(f"check_setup report starts with '{lines[0].strip()}'")
    return len(warnings)
