#!/usr/bin/env python3
"""Reuna loop dynamics"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15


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

    def __post_init__(self):
        # Refuse a gain that is not positive, since its magnitude would read as a stable loop on a fold.
        if not self.kvco > 0:
            raise ValueError(f"oscillator gain {self.kvco / 1e6:.1f} MHz/V is not positive, so the loop does not close")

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


# band rows

WINDOW = (0.4, 1.4)
TARGET_HZ = 5.0e9
RESIDUAL_HZ = (-41e6, 52e6)
REFERENCE_HZ = 156.25e6
SNAP_V = 0.005


def curve_points(points):
    """vtune and frequency arrays of one band's measured points, in rising vtune, refused where garbled."""
    try:
        points = sorted((float(vtune), float(hertz)) for vtune, hertz in points)
    except (TypeError, ValueError):
        raise ValueError(f"a tuning curve holds a point that is not a vtune and a frequency: {points!r}") from None
    if len(points) < 2:
        raise ValueError("a tuning curve needs at least two points")
    vtune = np.array([volts for volts, _ in points])
    hertz = np.array([frequency for _, frequency in points])
    if not np.all(np.isfinite(vtune)) or not np.all(np.isfinite(hertz)):
        raise ValueError("a tuning curve holds a value that is not a number")
    if np.any(np.diff(vtune) <= 0):
        raise ValueError("a tuning curve repeats a vtune value")
    return vtune, hertz


class Secants:
    """One band's frequency against vtune, straight between neighbouring measured points."""

    def __init__(self, points):
        self.vtune, self.hertz = curve_points(points)
        if np.any(self.hertz <= 0):
            raise ValueError("a tuning curve holds a frequency that is not positive")

    @property
    def span(self):
        return float(self.vtune[0]), float(self.vtune[-1])

    def covers(self, vtune, snap=0.0):
        return bool(self.vtune[0] - snap <= vtune <= self.vtune[-1] + snap)

    def secants(self, vtune, snap=SNAP_V):
        """Indices of the secants that judge a vtune: both sides of a measured point within snap of it, the one
        around it between points, none outside the measured span."""
        nearest = int(np.argmin(np.abs(self.vtune - vtune)))
        if abs(self.vtune[nearest] - vtune) <= snap:
            return [index for index in (nearest - 1, nearest) if 0 <= index < self.vtune.size - 1]
        if not self.covers(vtune):
            return []
        return [int(np.searchsorted(self.vtune, vtune)) - 1]

    def ends(self, index):
        """The two measured points of one secant, as (vtune, hertz) pairs."""
        return ((float(self.vtune[index]), float(self.hertz[index])),
                (float(self.vtune[index + 1]), float(self.hertz[index + 1])))

    def gain(self, index):
        """Slope of one secant in Hz/V, signed."""
        return float((self.hertz[index + 1] - self.hertz[index]) / (self.vtune[index + 1] - self.vtune[index]))

    def frequency(self, vtune, index=None):
        """Frequency on one secant, or on the secant around vtune inside the measured span."""
        if index is not None:
            return float(self.hertz[index] + self.gain(index) * (vtune - self.vtune[index]))
        if not self.covers(vtune):
            raise ValueError(f"vtune {vtune:.4f} V lies outside the measured span {self.span[0]:.4f} to "
                             f"{self.span[1]:.4f} V")
        return float(np.interp(vtune, self.vtune, self.hertz))

    def solve(self, hertz, near, window=WINDOW):
        """vtune inside both the window and the measured span where the secants reach a frequency, the crossing
        nearest a start point; None if none."""
        low, high = max(window[0], self.vtune[0]), min(window[1], self.vtune[-1])
        found = []
        for index in range(self.vtune.size - 1):
            start, end = max(low, self.vtune[index]), min(high, self.vtune[index + 1])
            if start > end:
                continue
            below, above = self.frequency(start, index) - hertz, self.frequency(end, index) - hertz
            if below * above > 0:
                continue
            if below == above:
                found.append(float(min(max(near, start), end)))
            else:
                found.append(float(start + (end - start) * below / (below - above)))
        return min(found, key=lambda vtune: abs(vtune - near)) if found else None

    def beyond(self, hertz, window, snap=SNAP_V):
        """The measured end past which the end secant, carried on to the window end, reaches a frequency; None
        where neither end secant does. It only tells a band that would lock there from one that never comes
        near, and judges nothing."""
        sides = []
        if window[0] < self.vtune[0] - snap:
            sides.append((0, 0, window[0]))
        if window[1] > self.vtune[-1] + snap:
            sides.append((self.vtune.size - 2, self.vtune.size - 1, window[1]))
        for index, end, edge in sides:
            measured, carried = self.hertz[end], self.frequency(edge, index)
            if min(measured, carried) <= hertz <= max(measured, carried):
                return float(self.vtune[end])
        return None


def pump_current(icp, band):
    """Mean of the up and down currents, from one current for every band or a current for each band."""
    if isinstance(icp, dict):
        if band not in icp:
            raise ValueError(f"no pump current for band {band}")
        icp = icp[band]
    if isinstance(icp, (tuple, list)):
        if len(icp) != 2:
            raise ValueError("a pump current pair must be (up_a, down_a)")
        icp = (float(icp[0]) + float(icp[1])) / 2
    icp = float(icp)
    if not icp > 0:
        raise ValueError(f"pump current {icp} A is not positive")
    return icp


def judge(loop):
    """Bandwidth in Hz and phase margin in degrees; a loop that never crosses one reads zero on both."""
    try:
        return bandwidth(loop), phase_margin(loop)
    except ValueError:
        return 0.0, 0.0


def check_window(window, supply):
    """A vtune window as (low, high), refused unless 0 <= low < high <= supply."""
    try:
        low, high = (float(value) for value in window)
    except (TypeError, ValueError):
        raise ValueError(f"the vtune window {window!r} is not a pair of numbers") from None
    if not (math.isfinite(low) and math.isfinite(high) and 0 <= low < high <= supply):
        raise ValueError(f"the vtune window {low} to {high} V is not a window inside 0 to {supply} V")
    return low, high


def check_loads(loads, bands):
    """Each band's whole vtune load in farads, refused where a band is missing or a load is not a positive number."""
    missing = [band for band in bands if band not in loads]
    if missing:
        raise ValueError(f"the vtune loads lack band {', '.join(str(band) for band in missing)}")
    checked = {}
    for band in bands:
        try:
            farads = float(loads[band])
        except (TypeError, ValueError):
            raise ValueError(f"the vtune load of band {band} is not a number: {loads[band]!r}") from None
        if not (math.isfinite(farads) and 0 < farads < 1e-9):
            raise ValueError(f"the vtune load of band {band}, {farads!r} F, is not a sane capacitance")
        checked[band] = farads
    return checked


def band_rows(tuning, icp, loop_filter, vt_hold, residual=RESIDUAL_HZ, target=TARGET_HZ, window=WINDOW,
              divide=32, reference=REFERENCE_HZ, loads=None, supply=1.8, snap=SNAP_V):
    """Closed-loop bandwidth and phase margin at vt_hold in every band, and at the lock point and both ends of
    the search residual in every band that reaches the target inside the window.

    A point is judged on the secant of the two measured points around it. A point within snap of a measured
    point is judged on both secants beside that point, as two rows, so the worse of them sets each figure.
    A secant of zero or negative gain lies on a fold, where the loop pushes vtune away from lock, and a lock
    point or railed window end beyond the band's measured span has no secant at all. Both read zero
    bandwidth and zero phase margin and say why. A residual end that the window does not reach is judged at
    the window end that the loop rails against, the upper end for the upper residual. loads maps each band to
    its whole vtune load in farads (varactor and pump), added to C2; without it every band takes
    loop_filter["c_vtune_f"]."""
    names = ["r_ohm", "c1_f", "c2_f"] + ([] if loads is not None else ["c_vtune_f"])
    missing = [name for name in names if name not in loop_filter]
    if missing:
        raise ValueError(f"the filter lacks {', '.join(missing)}")
    if not tuning:
        raise ValueError("no tuning curves")
    window = check_window(window, supply)
    if loads is not None:
        loads = check_loads(loads, sorted(tuning))
    try:
        vt_hold = float(vt_hold)
    except (TypeError, ValueError):
        raise ValueError(f"vt_hold {vt_hold!r} is not a number") from None
    if not 0 <= snap < 0.05:
        raise ValueError(f"a snap of {snap} V is not a few millivolts")
    table = []
    clipped = {}
    for band in sorted(tuning):
        curve = Secants(tuning[band])
        current = pump_current(icp, band)
        load = loads[band] if loads is not None else float(loop_filter["c_vtune_f"])
        if not curve.covers(vt_hold, snap):
            raise ValueError(f"band {band}'s curve covers {curve.span[0]:.4f} to {curve.span[1]:.4f} V, "
                             f"not vt_hold {vt_hold:.4f} V")
        if not (curve.covers(window[0], snap) and curve.covers(window[1], snap)):
            clipped[band] = curve.span

        # list the points of this band as (name, vtune, reached, failure)
        points = [("mid", vt_hold, True, "")]
        lock = curve.solve(target, vt_hold, window)
        past = curve.beyond(target, window, snap) if lock is None else None
        if lock is not None:
            points.append(("lock", lock, True, ""))
        elif past is not None:
            points.append(("lock", past, True, f"{target / 1e9:g} GHz lies past the last measured point, {past:.3f} V"))
        if lock is not None or past is not None:
            held = curve.frequency(vt_hold)
            for name, offset, edge in (("residual_low", residual[0], window[0]),
                                       ("residual_high", residual[1], window[1])):
                vtune = curve.solve(held + offset, vt_hold, window)
                if vtune is not None:
                    points.append((name, vtune, True, ""))
                elif curve.covers(edge, snap):
                    points.append((name, edge, False, ""))
                else:
                    points.append((name, edge, False, f"window end beyond the measured span "
                                                      f"{curve.span[0]:.3f} to {curve.span[1]:.3f} V"))

        # judge each point on its secants
        for name, vtune, reached, failure in points:
            common = {"band": band, "point": name, "vtune_v": vtune, "reached": reached, "icp_a": current,
                      "c_vtune_f": load}
            if failure:
                table.append(dict(common, measured=False, fold=False, failure=failure, secant=None,
                                  frequency_hz=math.nan, kvco_hz_per_v=math.nan, bandwidth_hz=0.0,
                                  phase_margin_deg=0.0))
                continue
            for index in curve.secants(vtune, snap):
                kvco = curve.gain(index)
                fold = not kvco > 0
                if fold:
                    hertz, margin = 0.0, 0.0
                else:
                    loop = Loop(icp=current, kvco=kvco, divide=divide, resistor=loop_filter["r_ohm"],
                                c1=loop_filter["c1_f"], c2=loop_filter["c2_f"] + load, delay=0.5 / reference)
                    hertz, margin = judge(loop)
                table.append(dict(common, measured=True, fold=fold, failure="", secant=curve.ends(index),
                                  frequency_hz=curve.frequency(vtune, index), kvco_hz_per_v=kvco,
                                  bandwidth_hz=hertz, phase_margin_deg=margin))

    # take the worst of each part and of both
    parts = {}
    for part, chosen in (("mid", lambda row: row["point"] == "mid"), ("lock", lambda row: row["point"] != "mid")):
        rows = [row for row in table if chosen(row)]
        if not rows:
            continue
        parts[part] = {
            "bandwidth_min_mhz": min(row["bandwidth_hz"] for row in rows) / 1e6,
            "bandwidth_max_mhz": max(row["bandwidth_hz"] for row in rows) / 1e6,
            "phase_margin_deg": min(row["phase_margin_deg"] for row in rows),
            "narrowest": min(rows, key=lambda row: row["bandwidth_hz"]),
            "widest": max(rows, key=lambda row: row["bandwidth_hz"]),
            "least_margin": min(rows, key=lambda row: row["phase_margin_deg"]),
            "folds": sum(row["fold"] for row in rows),
            "unmeasured": sum(not row["measured"] for row in rows),
        }
    if "lock" not in parts:
        raise ValueError(f"no band reaches {target / 1e9:g} GHz inside vtune {window[0]} to {window[1]} V")
    return {
        "model_bandwidth_min_mhz": min(part["bandwidth_min_mhz"] for part in parts.values()),
        "model_bandwidth_max_mhz": max(part["bandwidth_max_mhz"] for part in parts.values()),
        "model_phase_margin_deg": min(part["phase_margin_deg"] for part in parts.values()),
        "window_v": window,
        "vt_hold_v": vt_hold,
        "clipped": clipped,
        "parts": parts,
        "table": table,
    }


def fits_rows(fits, icp_code=0, scalar_load=False, **options):
    """band_rows from a corner's fits, the pump at one code or a code for each band, with code_spans of
    every pump code of the fits.

    The window is the comparators' measured thresholds, fits["vt_low_v"] to fits["vt_high_v"], and must lie
    inside 0 to fits["vdd"]. Each band takes its whole vtune load from fits["c_vtune_by_band"] ({band: F}),
    which must hold every band of the tuning curves. Fits without it, such as the parameter files and the
    loop bench's fits, are refused unless scalar_load is true, and then every band takes filter c_vtune_f."""
    for key in ("tuning", "icp", "filter", "vt_hold_v", "vt_low_v", "vt_high_v", "vdd"):
        if key not in fits:
            raise ValueError(f"the fits lack {key}")
    if "window" in options or "loads" in options or "supply" in options:
        raise ValueError("fits_rows takes the window, the loads and the supply from the fits")
    try:
        supply = float(fits["vdd"])
    except (TypeError, ValueError):
        raise ValueError(f"the fits' supply {fits['vdd']!r} is not a number") from None
    if not (math.isfinite(supply) and supply > 0):
        raise ValueError(f"the fits' supply {supply} V is not positive")
    window = check_window((fits["vt_low_v"], fits["vt_high_v"]), supply)

    # take each band's load, or the scalar where the caller asks for it
    if "c_vtune_by_band" in fits:
        loads = check_loads(fits["c_vtune_by_band"], sorted(fits["tuning"]))
    elif scalar_load:
        loads = None
    else:
        raise ValueError("the fits carry no vtune load per band (c_vtune_by_band); "
                         "pass scalar_load to use filter c_vtune_f in every band")

    # take one code for every band or a code for each
    if isinstance(icp_code, dict):
        unknown = sorted({code for code in icp_code.values() if code not in fits["icp"]})
        if unknown:
            raise ValueError(f"the fits hold no pump current for code {', '.join(str(code) for code in unknown)}")
        icp = {band: fits["icp"][code] for band, code in icp_code.items()}
    else:
        if icp_code not in fits["icp"]:
            raise ValueError(f"the fits hold no pump current for code {icp_code}")
        icp = fits["icp"][icp_code]

    result = band_rows(fits["tuning"], icp, fits["filter"], fits["vt_hold_v"], window=window, loads=loads,
                       supply=supply, **options)
    timing = {key: options[key] for key in ("divide", "reference") if key in options}
    result["codes"] = code_spans(fits, result["table"], **timing)
    return result


def code_spans(fits, table, divide=32, reference=REFERENCE_HZ, limits_mhz=(2.0, 5.0)):
    """Lowest and highest bandwidth and lowest phase margin over every band's lock point at each pump code of
    the fits, with the gains and loads of the table's lock rows.

    Each code's centring is the smaller of its lowest bandwidth over the lower limit and the upper limit over
    its highest bandwidth, so the code with the largest centring sits best between the limits."""
    lock = [row for row in table if row["point"] == "lock"]
    if not lock:
        raise ValueError("no band has a lock point to choose a pump code on")
    if not fits.get("icp"):
        raise ValueError("the fits hold no pump currents")
    spans = {}
    for code in sorted(fits["icp"]):
        judged = []
        for row in lock:
            if row["measured"] and not row["fold"]:
                judged.append((row, *judge(loop_at(fits, row, code, divide, reference))))
            else:
                judged.append((row, 0.0, 0.0))
        narrowest = min(judged, key=lambda item: item[1])
        widest = max(judged, key=lambda item: item[1])
        least = min(judged, key=lambda item: item[2])
        spans[code] = {
            "icp_a": pump_current(fits["icp"][code], lock[0]["band"]),
            "bandwidth_min_mhz": narrowest[1] / 1e6,
            "bandwidth_max_mhz": widest[1] / 1e6,
            "phase_margin_deg": least[2],
            "narrowest_band": narrowest[0]["band"],
            "widest_band": widest[0]["band"],
            "least_margin_band": least[0]["band"],
            "centring": min(narrowest[1] / 1e6 / limits_mhz[0], limits_mhz[1] / (widest[1] / 1e6))
            if widest[1] > 0 else 0.0,
        }
    return spans


def centred_code(spans):
    """The pump code whose lock-point bandwidths sit best between the limits, the lower code on a tie."""
    if not spans:
        raise ValueError("no pump codes to choose from")
    return max(sorted(spans), key=lambda code: spans[code]["centring"])


def loop_at(fits, row, icp_code=0, divide=32, reference=REFERENCE_HZ):
    """The loop of one row of band_rows, with the pump at a code of the fits and the row's own vtune load."""
    if "filter" not in fits or "icp" not in fits:
        raise ValueError("the fits lack the filter or the pump currents")
    if icp_code not in fits["icp"]:
        raise ValueError(f"the fits hold no pump current for code {icp_code}")
    if "c_vtune_f" not in row:
        raise ValueError("the row carries no vtune load")
    network = fits["filter"]
    return Loop(icp=pump_current(fits["icp"][icp_code], row["band"]), kvco=row["kvco_hz_per_v"], divide=divide,
                resistor=network["r_ohm"], c1=network["c1_f"], c2=network["c2_f"] + row["c_vtune_f"],
                delay=0.5 / reference)


def secant_text(row):
    if row.get("secant") is None:
        return "no measured secant"
    (low_v, low_hz), (high_v, high_hz) = row["secant"]
    return f"{low_v:.3f} V {low_hz / 1e6:.1f} MHz to {high_v:.3f} V {high_hz / 1e6:.1f} MHz"


def print_rows(rows, out=print, figures=True):
    """Each band's points with their secants, the worst of each part and of both, the pump codes, then the
    figure lines."""
    window = rows.get("window_v", WINDOW)
    out(f"vtune window {window[0]:.4f} to {window[1]:.4f} V")
    spans = {}
    for band, span in sorted(rows.get("clipped", {}).items()):
        spans.setdefault((round(span[0], 4), round(span[1], 4)), []).append(str(band))
    for span, bands in spans.items():
        out(f"curves measured over {span[0]:.4f} to {span[1]:.4f} V only, points past them fail: "
            f"band {', '.join(bands)}")
    out("band point          vtune_v  f_ghz    kvco_mhz_v  icp_ua  load_ff  bw_mhz  pm_deg  secant")
    for row in rows["table"]:
        notes = []
        if row.get("fold"):
            notes.append(f"fold, gain {row['kvco_hz_per_v'] / 1e6:.1f} MHz/V")
        if not row["reached"]:
            notes.append("outside fine range, judged at the window end")
        if row.get("failure"):
            notes.append(f"failed, {row['failure']}")
        note = "".join(f"  {text}" for text in notes)
        measured = row.get("measured", True)
        frequency = f"{row['frequency_hz'] / 1e9:7.4f}" if measured else f"{'-':>7s}"
        kvco = f"{row['kvco_hz_per_v'] / 1e6:10.1f}" if measured else f"{'-':>10s}"
        out(f"{row['band']:4d} {row['point']:<14s} {row['vtune_v']:7.3f}  {frequency}  {kvco}  "
            f"{row['icp_a'] * 1e6:6.1f}  {row['c_vtune_f'] * 1e15:7.1f}  {row['bandwidth_hz'] / 1e6:6.3f}  "
            f"{row['phase_margin_deg']:6.2f}  {secant_text(row)}{note}")
    titles = (("mid", "every band at vt_hold"), ("lock", "bands reaching the target, lock and residual ends"))
    for part, title in titles:
        if part not in rows["parts"]:
            continue
        worst = rows["parts"][part]
        counts = []
        if worst.get("folds"):
            counts.append(f"{worst['folds']} {'point' if worst['folds'] == 1 else 'points'} on a fold")
        if worst.get("unmeasured"):
            counts.append(f"{worst['unmeasured']} {'point' if worst['unmeasured'] == 1 else 'points'} beyond the "
                          "measured span")
        out(f"{title}: bandwidth {worst['bandwidth_min_mhz']:.3f} (band {worst['narrowest']['band']} "
            f"{worst['narrowest']['point']}) to {worst['bandwidth_max_mhz']:.3f} MHz (band {worst['widest']['band']} "
            f"{worst['widest']['point']}), phase margin {worst['phase_margin_deg']:.2f} deg "
            f"(band {worst['least_margin']['band']} {worst['least_margin']['point']})"
            + "".join(f", {text}" for text in counts))
    codes = rows.get("codes")
    if codes:
        for code, span in codes.items():
            out(f"pump code {code} ({span['icp_a'] * 1e6:.1f} uA) at every lock point: bandwidth "
                f"{span['bandwidth_min_mhz']:.3f} (band {span['narrowest_band']}) to "
                f"{span['bandwidth_max_mhz']:.3f} MHz (band {span['widest_band']}), phase margin "
                f"{span['phase_margin_deg']:.2f} deg "
                f"(band {span['least_margin_band']}), centring {span['centring']:.3f}")
        out(f"pump code {centred_code(codes)} centres the lock points' bandwidth best")
    for name in ("model_bandwidth_min_mhz", "model_bandwidth_max_mhz", "model_phase_margin_deg"):
        if figures:
            out(f"{name} = {rows[name]:.4g}")


# oscillator noise


def kelvin(temp_c):
    return temp_c + CELSIUS


def periodic(phase, values, points=720):
    """Samples over one cycle, carried onto an even grid of the whole cycle by a periodic cubic."""
    phase = np.mod(np.asarray(phase, float), 2 * math.pi)
    values = np.asarray(values, float)
    if phase.size < 3 or phase.shape != values.shape:
        raise ValueError("a periodic function needs at least three samples, one value each")
    if not np.all(np.isfinite(values)):
        raise ValueError("a periodic function holds a value that is not a number")
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    if np.any(np.diff(phase) <= 0):
        raise ValueError("a periodic function repeats a phase")

    # extend by one cycle each way and take centred slopes
    wide = np.concatenate([phase[-2:] - 2 * math.pi, phase, phase[:2] + 2 * math.pi])
    level = np.concatenate([values[-2:], values, values[:2]])
    slope = (level[2:] - level[:-2]) / (wide[2:] - wide[:-2])
    wide, level = wide[1:-1], level[1:-1]

    grid = np.linspace(0, 2 * math.pi, points, endpoint=False)
    index = np.clip(np.searchsorted(wide, grid, side="right") - 1, 0, wide.size - 2)
    width = wide[index + 1] - wide[index]
    t = (grid - wide[index]) / width
    sampled = ((2 * t ** 3 - 3 * t ** 2 + 1) * level[index] + (t ** 3 - 2 * t ** 2 + t) * width * slope[index]
               + (-2 * t ** 3 + 3 * t ** 2) * level[index + 1] + (t ** 3 - t ** 2) * width * slope[index + 1])
    return grid, sampled


def effective(phase, values):
    """X[0] - X[2] of a conductance over the cycle, with the tank voltage as Vosc cos(phase)."""
    grid, sampled = periodic(phase, values)
    return float(np.mean(sampled * (1 - np.cos(2 * grid))))


def noise_factor(rin, gds_ef, gamma_lower, gamma_upper, gain):
    """F = (1 + Rin GDS,EF)(1 + gamma1/(2 A0) + gamma4/(2 (A0 - 1))), the book on RF CMOS oscillators, section 6.4.5."""
    if not gain > 1:
        raise ValueError(f"tank gain A0 = {gain:.3f} leaves the upper pair no negative conductance")
    if not rin > 0:
        raise ValueError(f"tank resistance {rin} ohm is not positive")
    return (1 + rin * gds_ef) * (1 + gamma_lower / (2 * gain) + gamma_upper / (2 * (gain - 1)))


def book_phase_noise(offsets, factor, rin, quality, amplitude, idc, vdd, temp_c, frequency):
    """Phase noise of the 1/f2 region, kT F / (2 Qt^2 alphaI alphaV PDC) (f0/df)^2, in dBc/Hz.

    amplitude is the differential peak on the primary, so the current efficiency is its
    fundamental current amplitude / Rin over the core's DC current."""
    alpha_v = amplitude / 2 / vdd
    alpha_i = amplitude / rin / idc
    power = vdd * idc
    offsets = np.asarray(offsets, float)
    ratio = BOLTZMANN * kelvin(temp_c) * factor / (2 * quality ** 2 * alpha_i * alpha_v * power)
    return 10 * np.log10(ratio * (frequency / offsets) ** 2), {"alpha_i": alpha_i, "alpha_v": alpha_v, "pdc_w": power}


def isf_parts(phase, sensitivity):
    """rms and dc parts of an impulse sensitivity over one cycle."""
    _, sampled = periodic(phase, sensitivity)
    return float(np.sqrt(np.mean(sampled ** 2))), float(np.mean(sampled))


def shifted(phase, sensitivity, offset):
    """The sensitivity seen a fixed phase later, for the opposite tank node."""
    grid, sampled = periodic(phase, sensitivity)
    return grid, np.interp(np.mod(grid + offset, 2 * math.pi), grid, sampled, period=2 * math.pi)


def kick_shift(crossings, kick, before, after):
    """Time shift of the zero crossings that one kick leaves, in seconds (later is positive)."""
    return kick_response(crossings, kick, before, after)[0]


def kick_response(crossings, kick, before, after):
    """Time shift of the zero crossings that one kick leaves, in seconds (later is positive), and the
    change of period after it, in seconds a cycle.

    A quadratic in the crossing count carries the slow drift of the frequency through both
    windows, and a step at the kick carries the shift. The kick also moves slow bias and tuning
    nodes, which shifts the frequency for many cycles, so the crossings after it get a slope of
    their own, measured from the kick, to keep that ramp out of the step."""
    crossings = np.asarray(crossings, float)
    chosen = ((crossings >= before[0]) & (crossings <= before[1])) | ((crossings >= after[0]) & (crossings <= after[1]))
    times = crossings[chosen]
    later = times > kick
    if np.count_nonzero(later) < 4 or np.count_nonzero(~later) < 4:
        raise ValueError(f"the kick at {kick * 1e9:.3f} ns has too few crossings around it")
    count = np.round((times - times[0]) / np.median(np.diff(times)))
    period = (times[~later][-1] - times[~later][0]) / (count[~later][-1] - count[~later][0])
    since = np.where(later, (times - kick) / period, 0.0)
    centre = count - count.mean()
    design = np.column_stack([np.ones_like(centre), centre, centre ** 2, later.astype(float), since])
    solution, *_ = np.linalg.lstsq(design, times - times[0], rcond=None)
    return float(solution[3]), float(solution[4])


def isf_phase_noise(offsets, isf_phase, sensitivity, devices, rin, temp_c):
    """Phase noise from each core device and the tank's own loss through the measured sensitivity, in dBc/Hz.

    sensitivity is the phase step per injected charge (rad/C) at the primary node da. A device on db
    sees it half a cycle later. White noise adds as the rms of sensitivity times the noise's own
    cycle, and flicker noise as the square of their mean (the thesis on flicker-noise
    upconversion, section 2.3). Returns the white and flicker parts apart."""
    offsets = np.asarray(offsets, float)
    omega = 2 * math.pi * offsets
    grid, own = periodic(isf_phase, sensitivity)
    _, opposite = shifted(isf_phase, sensitivity, math.pi)
    white = np.zeros_like(offsets)
    flicker = np.zeros_like(offsets)

    # add the tank loss across the primary
    differential = own - opposite
    white += np.mean(differential ** 2) * 4 * BOLTZMANN * kelvin(temp_c) / rin

    # add each core device
    for device in devices:
        weight = own if device["node"] == "da" else opposite
        _, level = periodic(device["phase"], device["white"])
        white += np.mean(weight ** 2 * level)
        frequencies = np.asarray(device["frequencies"], float)
        spectra = np.asarray(device["flicker"], float)
        for index, offset in enumerate(offsets):
            at_offset = np.array([np.exp(np.interp(np.log(offset), np.log(frequencies), np.log(np.maximum(row, 1e-60))))
                                  for row in spectra])
            _, root = periodic(device["phase"], np.sqrt(at_offset))
            flicker[index] += np.mean(weight * root) ** 2

    white_dbc = 10 * np.log10(white / (2 * omega ** 2))
    flicker_dbc = 10 * np.log10(np.maximum(flicker, 1e-300) / (2 * omega ** 2))
    return white_dbc, flicker_dbc


def reference_noise(offsets, at_10k=-140.0, floor=-150.0):
    """Assumed crystal reference, falling 20 dB a decade from its 10 kHz figure onto its floor, dBc/Hz."""
    offsets = np.asarray(offsets, float)
    slope = 10 ** (at_10k / 10) - 10 ** (floor / 10)
    return 10 * np.log10(10 ** (floor / 10) + slope * (1e4 / offsets) ** 2)


def edge_jitter(slew, capacitance, temp_c):
    """rms timing noise of one edge, the node's kT/C noise over its slew rate."""
    return math.sqrt(BOLTZMANN * kelvin(temp_c) / capacitance) / slew


def integrate(offsets, dbc, frequency, low=1e4, high=1e8):
    """rms jitter in seconds of a single-sideband phase noise in dBc/Hz integrated from low to high."""
    offsets = np.asarray(offsets, float)
    dbc = np.asarray(dbc, float)
    if offsets.size < 2 or offsets.size != dbc.size:
        raise ValueError("phase noise needs matching offsets and values")
    if not np.all(np.isfinite(dbc)):
        raise ValueError("phase noise holds a value that is not a number")
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise ValueError(f"phase noise covers {offsets[0]:.3g} to {offsets[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    grid = np.logspace(math.log10(low), math.log10(high), 4001)
    return integrate_density(grid, 10 ** (np.interp(np.log(grid), np.log(offsets), dbc) / 10), frequency)


def integrate_density(grid, density, frequency):
    """rms jitter in seconds of a linear single-sideband density over its whole grid."""
    area = float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(grid)))
    return math.sqrt(2 * area) / (2 * math.pi * frequency)


# noise budget

SOURCES = ("reference", "divider", "pump", "resistor", "oscillator")


def transfers(loop, hertz):
    """Power gains from each source to the output phase; in-band sources are referred to the detector input."""
    hertz = np.asarray(hertz, float)
    s = 2j * np.pi * hertz
    gain = loop.open_loop(hertz)
    closed = gain / (1 + gain)
    series = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    divider = loop.c1 / ((loop.c1 + loop.c2) * (1 + s * loop.resistor * series))
    detector = loop.icp / (2 * np.pi)
    return {
        "reference": np.abs(loop.divide * closed) ** 2,
        "pump": np.abs(loop.divide * closed / detector) ** 2,
        "resistor": np.abs(divider * 2 * np.pi * loop.kvco / s / (1 + gain)) ** 2,
        "oscillator": np.abs(1 / (1 + gain)) ** 2,
    }


def spread(offsets, values, hertz, name):
    """Log-log interpolation of a spectrum onto the budget's grid; a spectrum that ends short fails."""
    offsets = np.asarray(offsets, float)
    values = np.asarray(values, float)
    if offsets.size < 2 or offsets.size != values.size or not np.all(np.isfinite(values)):
        raise ValueError(f"the {name} spectrum is missing or garbled")
    if offsets[0] > hertz[0] * (1 + 1e-9) or offsets[-1] < hertz[-1] * (1 - 1e-9):
        raise ValueError(f"the {name} spectrum covers {offsets[0]:.3g} to {offsets[-1]:.3g} Hz only")
    return np.interp(np.log(hertz), np.log(offsets), values)


def jitter(loop, inputs, low=1e4, high=1e8, points=601):
    """Integrated rms jitter and the output phase noise by source, an estimate from simulated sensitivities
    and device noise."""
    for key in ("temp_c", "frequency_hz", "oscillator", "pump", "divider", "reference"):
        if key not in inputs:
            raise ValueError(f"the noise inputs lack {key}")
    hertz = np.logspace(math.log10(low), math.log10(high), points)
    gains = transfers(loop, hertz)
    temperature = kelvin(inputs["temp_c"])
    oscillator, pump, divider, reference = (inputs[key] for key in ("oscillator", "pump", "divider", "reference"))

    # refer every source to the output
    input_phase = {
        "reference": 10 ** (reference_noise(hertz, reference["at_10k_dbc"], reference["floor_dbc"]) / 10),
        "divider": np.full(hertz.size, (2 * np.pi * REFERENCE_HZ * divider["edge_jitter_s"]) ** 2 / REFERENCE_HZ),
        "pump": spread(pump["offsets_hz"], pump["current_a2_per_hz"], hertz, "pump") / 2,
        "resistor": np.full(hertz.size, 4 * BOLTZMANN * temperature * loop.resistor / 2),
        "oscillator": 10 ** (spread(oscillator["offsets_hz"], oscillator["dbc"], hertz, "oscillator") / 10),
    }
    gains["divider"] = gains["reference"]
    output = {name: input_phase[name] * gains[name] for name in SOURCES}
    total = sum(output.values())

    by_source = {name: integrate_density(hertz, output[name], inputs["frequency_hz"]) * 1e12 for name in SOURCES}
    return {
        "jitter_ps": integrate_density(hertz, total, inputs["frequency_hz"]) * 1e12,
        "by_source": by_source,
        "phase_noise": (hertz, 10 * np.log10(total)),
        "sources": {name: 10 * np.log10(np.maximum(output[name], 1e-300)) for name in SOURCES},
    }


def read_tuning(path):
    """Tuning curves from lines of band, vtune in V and frequency in Hz; # starts a comment."""
    tuning = {}
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        fields = line.split()
        try:
            band, vtune, hertz = int(fields[0]), float(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: expected band, vtune and frequency, read {line!r}") from None
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected three fields, read {line!r}")
        tuning.setdefault(band, []).append((vtune, hertz))
    if not tuning:
        raise ValueError(f"{path}: no tuning points")
    return tuning


def bands_command(arguments):
    parser = argparse.ArgumentParser(prog="loop.py bands", description="bandwidth and phase margin over every band")
    parser.add_argument("tuning", nargs="?", help="file of band, vtune (V) and frequency (Hz) lines")
    parser.add_argument("--params", help="a model parameter file, read in place of the options below; a tuning file "
                                          "given with it replaces the file's curves")
    parser.add_argument("--icp-code", type=int, default=0, help="pump code of every band with --params")
    parser.add_argument("--vt-hold", type=float, help="vtune held during the band search, V; with --params it "
                                                      "replaces the file's vt_hold")
    parser.add_argument("--icp", type=float, default=100e-6, help="pump current, A")
    parser.add_argument("--resistor", type=float, default=16e3)
    parser.add_argument("--c1", type=float, default=15e-12)
    parser.add_argument("--c2", type=float, default=0.25e-12)
    parser.add_argument("--c-vtune", type=float, default=0.2e-12, help="varactor and pump capacitance on vtune, F")
    parser.add_argument("--window", type=float, nargs=2, default=WINDOW, metavar=("LOW", "HIGH"),
                        help="vtune window, V")
    parser.add_argument("--residual", type=float, nargs=2, default=[value / 1e6 for value in RESIDUAL_HZ],
                        metavar=("LOW", "HIGH"), help="search residual about the frequency at vt_hold, MHz")
    options = parser.parse_args(arguments)
    residual = tuple(value * 1e6 for value in options.residual)
    if not (math.isfinite(residual[0]) and math.isfinite(residual[1]) and residual[0] < 0 < residual[1]):
        parser.error(f"the residual {options.residual} MHz must run from below zero to above it")

    # read a parameter file with its own window and one load for every band
    if options.params:
        sys.path.insert(0, str(Path(__file__).resolve().parent / "rnm"))
        import params
        try:
            fits = params.read_params(options.params)
        except params.ParamsError as error:
            raise ValueError(str(error)) from None
        if options.tuning:
            fits["tuning"] = read_tuning(options.tuning)
            print(f"curves from {options.tuning}", flush=True)
        if options.vt_hold is not None:
            fits["vt_hold_v"] = options.vt_hold
        print(f"loop.py bands: {options.params}, pump code {options.icp_code}, vt_hold {fits['vt_hold_v']:.3f} V",
              flush=True)
        if "c_vtune_by_band" not in fits:
            print(f"the file holds one vtune load, {fits['filter']['c_vtune_f'] * 1e15:.1f} fF, taken in every band",
                  flush=True)
        if options.icp_code not in fits["icp"]:
            raise ValueError(f"the file holds no pump current for code {options.icp_code}")
        print_rows(fits_rows(fits, options.icp_code, scalar_load=True, residual=residual))
        return

    # read a tuning file with the filter from the options
    if not options.tuning or options.vt_hold is None:
        parser.error("give a tuning file with --vt-hold, or --params")
    print(f"loop.py bands: {options.tuning}, Icp {options.icp * 1e6:.1f} uA, vt_hold {options.vt_hold:.3f} V", flush=True)
    network = {"r_ohm": options.resistor, "c1_f": options.c1, "c2_f": options.c2, "c_vtune_f": options.c_vtune}
    print_rows(band_rows(read_tuning(options.tuning), options.icp, network, options.vt_hold, window=options.window,
                         residual=residual))


def plot_command(arguments):
    parser = argparse.ArgumentParser(prog="loop.py plot", description="output phase noise by source")
    parser.add_argument("table", help="file written by bench/noise.py --save")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--title", default="Output phase noise at tt")
    options = parser.parse_args(arguments)
    print(f"loop.py plot: {options.table} to {options.image}", flush=True)
    lines = [line.split() for line in Path(options.table).read_text().splitlines() if line.strip()]
    names, rows = lines[0], lines[1:]
    if len(names) < 3 or names[:2] != ["offset_hz", "total_dbc"] or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{options.table}: not a phase-noise table")
    table = np.array([[float(word) for word in row] for row in rows])

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for index, name in enumerate(names[2:], 2):
        axes.semilogx(table[:, 0], table[:, index], linewidth=1.2, label=name.removesuffix("_dbc"))
    axes.semilogx(table[:, 0], table[:, 1], color="black", linewidth=2, label="total")
    axes.set_xlabel("offset from 5 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_ylim(max(table[:, 1].max() + 10, -90) - 80, max(table[:, 1].max() + 10, -90))
    axes.set_title(f"{options.title} (estimate from simulated sensitivities and device noise)", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(options.image)


def main():
    commands = {"bands": bands_command, "plot": plot_command}
    if len(sys.argv) > 1 and sys.argv[1] in commands:
        try:
            commands[sys.argv[1]](sys.argv[2:])
        except (ValueError, OSError) as error:
            sys.exit(f"loop.py: {error}")
        return
    parser = argparse.ArgumentParser(description="closed-loop bandwidth and phase margin of the Reuna loop",
                                     epilog="commands: bands (every band from tuning curves), plot (phase noise by source)")
    parser.add_argument("--kvco", type=float, default=160e6, help="oscillator gain, Hz/V")
    parser.add_argument("--icp", type=float, default=200e-6, help="pump current, A")
    parser.add_argument("--resistor", type=float, default=16e3)
    parser.add_argument("--c1", type=float, default=15e-12)
    parser.add_argument("--c2", type=float, default=0.25e-12, help="C2 plus the varactor and pump capacitance on vtune")
    options = parser.parse_args()
    try:
        loop = Loop(icp=options.icp, kvco=options.kvco, resistor=options.resistor, c1=options.c1, c2=options.c2)
    except ValueError as error:
        sys.exit(f"loop.py: {error}")
    print(f"crossover_mhz = {crossover(loop) / 1e6:.3f}")
    print(f"bandwidth_mhz = {bandwidth(loop) / 1e6:.3f}")
    print(f"phase_margin_deg = {phase_margin(loop):.2f}")


if __name__ == "__main__":
    main()
