"""Pump and filter fit"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pll_measure as measure  # noqa: E402
from spice_run import run_deck  # noqa: E402

CODES = (0, 1, 2, 3)
VTUNE = 0.9
REFERENCE_HZ = 156.25e6
PERIOD = 1 / REFERENCE_HZ
EDGE = 40e-12
SETTLE_CYCLES = 2
WINDOW_OFFSETS = np.round(np.arange(0.30e-9, 0.9601e-9, 0.06e-9), 15)
FIT_FREQUENCIES = (1e3, 1e9, 61)
FIT_TOLERANCE = 0.02
LOW_SEARCH_V = 0.1
LOW_HALVINGS = 10
FIGURE_PATTERN = re.compile(r"(?m)^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

DRIVERS = """\
* drive the inputs through kit inverters
.subckt drvinv in out vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drvinv
.subckt drvbuf in out vdd vss
Xa in mid vdd vss drvinv
Xb mid out vdd vss drvinv
.ends drvbuf
"""


def filter_admittance(frequency, r_ohm, c1_f, c2_f):
    """Admittance of R in series with C1, both across C2."""
    s = 2j * np.pi * np.asarray(frequency, float)
    return s * c2_f + s * c1_f / (1 + s * r_ohm * c1_f)


def _linear_capacitances(frequency, admittance, tau):
    """C1 and C2 that fit best for a given R*C1, with the error of each point relative to its own size."""
    s = 2j * np.pi * frequency
    basis = np.stack([s / (1 + s * tau), s], axis=1) / np.abs(admittance)[:, None]
    target = admittance / np.abs(admittance)
    stacked = np.concatenate([basis.real, basis.imag])
    wanted = np.concatenate([target.real, target.imag])
    (c1, c2), *_ = np.linalg.lstsq(stacked, wanted, rcond=None)
    residual = np.abs(basis @ np.array([c1, c2]) - target)
    return c1, c2, float(np.max(residual))


def fit_filter(frequency, impedance, tolerance=FIT_TOLERANCE):
    """R, C1 and C2 of the filter from its impedance against frequency.

    For each time constant R*C1 the capacitances follow by linear least squares, so only that one
    constant is searched, first on a grid and then by golden section.
    """
    frequency = np.asarray(frequency, float)
    impedance = np.asarray(impedance, complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 8:
        raise measure.MeasureError("the filter fit needs eight or more frequencies, each with one impedance")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise measure.MeasureError("the filter impedance holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(impedance == 0):
        raise measure.MeasureError("the filter impedance needs rising positive frequencies and no zero")
    admittance = 1 / impedance

    # search the time constant on a grid
    span = 1 / (2 * np.pi * frequency)
    grid = np.geomspace(span[-1] / 10, span[0] * 10, 400)
    errors = [_linear_capacitances(frequency, admittance, tau)[2] for tau in grid]
    best = int(np.argmin(errors))
    low, high = np.log(grid[max(best - 1, 0)]), np.log(grid[min(best + 1, grid.size - 1)])

    # refine it by golden section
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if _linear_capacitances(frequency, admittance, np.exp(left))[2] < \
                _linear_capacitances(frequency, admittance, np.exp(right))[2]:
            high = right
        else:
            low = left
    tau = np.exp((low + high) / 2)
    c1, c2, worst = _linear_capacitances(frequency, admittance, tau)

    if not (c1 > 0 and c2 > 0):
        raise measure.MeasureError(f"the filter fit gave C1 {c1:.3g} F and C2 {c2:.3g} F")
    if worst > tolerance:
        raise measure.MeasureError(f"the filter impedance departs {worst * 100:.1f}% from R, C1 and C2")
    return {"r_ohm": float(tau / c1), "c1_f": float(c1), "c2_f": float(c2), "fit_error": worst}


def read_figures(text, names):
    """Values printed as 'name = number' in a log, refused where one is missing or not a finite number."""
    found = {}
    for name, value in FIGURE_PATTERN.findall(text):
        found[name] = value
    figures = {}
    for name in names:
        if name not in found:
            raise measure.MeasureError(f"the run printed no {name}")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise measure.MeasureError(f"{name} is not a number: '{found[name]}'") from None
        if not np.isfinite(figures[name]):
            raise measure.MeasureError(f"{name} is not finite")
    return figures


def run(corner, name, text):
    """Run one deck in the corner's folder and return its log; a run with any ngspice error fails."""
    return run_deck(corner["folder"], name, text)[0]


def header(corner, title):
    return [
        f"{title} at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".param vdd={corner['vdd']:g}",
        "",
        DRIVERS,
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "",
        "* bias block, its other outputs into diode loads",
        "xbias en ib_osc ib_amp ib_div ib_buf iref_cp vt_hold vdd 0 bias",
        *[f"xl{pin} {pin} {pin} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"
          for pin in ("ib_osc", "ib_amp", "ib_div", "ib_buf")],
        "",
    ]


def control(lines):
    return [".control", "set num_threads=1", *lines, ".endc", ".end", ""]


def pump_netlist(corner):
    """The pump forced at vtune through a kit resistor, its controls through kit inverters, vt_hold from the bias."""
    return header(corner, "Pump currents and limits") + [
        "* control levels through kit inverters",
        "vup sup 0 0",
        "vdn sdn 0 0",
        "vicp0 sicp0 0 0",
        "vicp1 sicp1 0 0",
        "ven sen 0 {vdd}",
        "vlow slow 0 0",
        "xdup sup up vdrv 0 drvbuf",
        "xdupb sup upb vdrv 0 drvinv",
        "xddn sdn dn vdrv 0 drvbuf",
        "xddnb sdn dnb vdrv 0 drvinv",
        "xdicp0 sicp0 icp0 vdrv 0 drvbuf",
        "xdicp1 sicp1 icp1 vdrv 0 drvbuf",
        "xden sen en vdrv 0 drvbuf",
        "xdhold slow hold vdrv 0 drvbuf",
        "",
        "* force vtune through a kit resistor and read the current at the pin",
        f"vvt vsrc 0 dc {VTUNE} ac 1",
        "xrs vsrc vres 0 sky130_fd_pr__res_high_po w=1.41 l=1",
        "vmeas vres vtune 0",
        "* both limits step from the bias block's vt_hold, as in the top",
        "xcp up upb dn dnb hold icp0 icp1 iref_cp vtune vt_hold vt_low vt_high en vdd 0 cp",
        "xlh vt_high nc1 vdrv 0 drvinv",
        "xll vt_low nc2 vdrv 0 drvinv",
        "",
    ]


def current_steps(code, target, suffix):
    """Up and down currents at one code with vtune settled on the target, printed as i_up{suffix} and i_down{suffix}.

    The source is moved until vtune sits on the target, because the pin current drops across the resistor.
    A current whose vtune missed the target by more than 0.1 mV stays unprinted.
    """
    steps = [
        f"alter vicp0 = {'$hi' if code & 1 else '0'}",
        f"alter vicp1 = {'$hi' if code >> 1 else '0'}",
    ]
    for side, up, sign in (("up", "$hi", "-"), ("down", "0", "")):
        steps += [
            f"alter vup = {up}",
            f"alter vdn = {'0' if side == 'up' else '$hi'}",
            f"set vset = {target}",
            "repeat 4",
            "  alter vvt = $vset",
            "  op",
            f"  let next = $vset + {target} - v(vtune)",
            '  set vset = "$&next"',
            "end",
            f"let current = {sign}i(vmeas)",
            f"let miss = abs(v(vtune) - {target})",
            "if miss lt 1e-4",
            f"  echo \"i_{side}{suffix} = $&current\"",
            "end",
        ]
    return steps + ["alter vup = 0", "alter vdn = 0"]


def threshold_steps():
    """Both limit thresholds in vtune, from a coarse sweep of the source and a fine sweep around each crossing."""
    # bracket each threshold with a coarse sweep
    # Each sweep starts one step below its bracket, because ngspice's meas misreads a crossing between the
    # first two points of a DC sweep. The bracket is read as the source value, since vtune lags it across the
    # kit resistor. A measure that fails leaves its zero, which skips the fine sweep and the figure.
    first, last, coarse, fine = 0.2, 1.7, 0.05, 0.005
    limits = (("low", "fall"), ("high", "rise"))
    steps = [
        'echo "progress: limit thresholds, coarse"',
        f"dc vvt {first - coarse:g} {last:g} {coarse:g}",
        "let half = $hi/2",
    ]
    for side, edge in limits:
        steps += [
            f"let src_{side} = 0",
            f"meas dc src_{side} find v(vsrc) when v(vt_{side})=$&half {edge}=1",
            f"let from_{side} = {first:g} + {coarse:g}*floor((src_{side} - {first:g})/{coarse:g}) - {fine:g}",
            f"let to_{side} = from_{side} + {coarse + 2 * fine:g}",
            f"if from_{side} lt {first:g}",
            f"  let from_{side} = {first:g}",
            "end",
            f"if to_{side} gt {last:g}",
            f"  let to_{side} = {last:g}",
            "end",
            f'set {side}_found = "$&src_{side}"',
            f'set {side}_from = "$&from_{side}"',
            f'set {side}_to = "$&to_{side}"',
        ]

    # interpolate each threshold on the fine grid
    # A found threshold is also kept as a variable, because a measure's vector stays behind in its sweep's plot.
    for side, edge in limits:
        steps += [
            f"let th_{side} = 0",
            f"set {side}_at = 0",
            f"if ${side}_found gt 0",
            f'  echo "progress: vt_{side}, source from ${side}_from to ${side}_to V"',
            f"  dc vvt ${side}_from ${side}_to {fine:g}",
            "  let half = $hi/2",
            f"  meas dc th_{side} find v(vtune) when v(vt_{side})=$&half {edge}=1",
            f"  if th_{side} gt 0",
            f'    echo "vt_{side} = $&th_{side}"',
            f'    set {side}_at = "$&th_{side}"',
            "  end",
            "end",
        ]
    return steps


def pump_deck(corner):
    """Up and down currents at every code, the limit thresholds and the pump's output capacitance."""
    steps = [
        "op",
        "let vddv = v(vdd)",
        'set hi = "$&vddv"',
    ]
    for code in CODES:
        steps += [f"echo \"progress: code {code}\"", *current_steps(code, VTUNE, f"_{code}")]
    steps += [
        "alter vicp0 = 0",
        "alter vicp1 = 0",
        f"alter vvt = {VTUNE}",
        'echo "progress: capacitance on vtune"',
        "ac lin 4 10meg 40meg",
        "let cpin = imag(i(vmeas)/v(vtune))/(2*pi*frequency)",
        "let c40 = cpin[3]",
        "echo \"c_vtune = $&c40\"",
    ]
    steps += threshold_steps()
    steps.append("quit")
    return "\n".join(pump_netlist(corner) + control(steps))


def low_end_deck(corner, codes, search_v=LOW_SEARCH_V, halvings=LOW_HALVINGS):
    """vt_hold, the low limit's threshold, and the up and down currents of each code with vtune at it.

    The threshold is halved down from a bracket of search_v either side of vt_hold - VDD/6 by single operating
    points, which cost a tenth of the DC sweeps of the pump deck. A bracket that the flag does not change
    across leaves vt_low and every current unprinted.
    """
    steps = [
        "op",
        "let vddv = v(vdd)",
        'set hi = "$&vddv"',
        "let hold = v(vt_hold)",
        'echo "vt_hold = $&hold"',
        "let half = vddv/2",
        'set half = "$&half"',
        f"let edge = hold - vddv/6 - {search_v:g}",
        'set below = "$&edge"',
        f"let edge = hold - vddv/6 + {search_v:g}",
        'set above = "$&edge"',
        "",
        "* check the bracket",
        "* Values pass between operating points as variables, because each op starts a plot of its own.",
        'echo "progress: vt_low between $below and $above V of the source"',
        "set bracketed = 1",
        "alter vvt = $below",
        "op",
        "if v(vt_low) lt $half",
        "  set bracketed = 0",
        "end",
        "alter vvt = $above",
        "op",
        "if v(vt_low) gt $half",
        "  set bracketed = 0",
        "end",
        "",
        "* halve the bracket",
        "set low_at = 0",
        "if $bracketed gt 0",
        f"  repeat {halvings}",
        "    let middle = ($below + $above)/2",
        '    set middle = "$&middle"',
        "    alter vvt = $middle",
        "    op",
        "    if v(vt_low) gt $half",
        "      set below = $middle",
        "    else",
        "      set above = $middle",
        "    end",
        "  end",
        "  let middle = ($below + $above)/2",
        "  alter vvt = $&middle",
        "  op",
        "  let found = v(vtune)",
        '  echo "vt_low = $&found"',
        '  set low_at = "$&found"',
        "end",
        "",
        "if $low_at gt 0",
    ]
    for code in codes:
        steps += [f'  echo "progress: code {code} at vt_low"',
                  *(f"  {line}" for line in current_steps(code, "$low_at", f"_low_{code}"))]
    steps += ["end", "quit"]
    return "\n".join(pump_netlist(corner) + control(steps))


def mismatch_pct(up, down):
    """Up and down mismatch in percent of their mean, positive where up is the larger."""
    if not (math.isfinite(up) and math.isfinite(down)) or up <= 0 or down <= 0:
        raise measure.MeasureError(f"no mismatch from up {up!r} A and down {down!r} A")
    return 200 * (up - down) / (up + down)


def filter_deck(corner):
    """Impedance at the filter's vtune pin with the hold switch open."""
    start, stop, points = FIT_FREQUENCIES
    decades = np.log10(stop / start)
    lines = header(corner, "Filter impedance") + [
        "* hold switch open",
        "vcal cal_src 0 0",
        "xdcal cal_src cal vdrv 0 drvbuf",
        "ven en 0 {vdd}",
        "",
        "* drive the vtune pin through a probe",
        f"vin vin 0 dc {VTUNE} ac 1",
        "vmeas vin vtune 0",
        "xlpf vtune vt_hold cal vdd 0 lpf",
        "",
    ]
    steps = [
        f"ac dec {round((points - 1) / decades)} {start:g} {stop:g}",
        "let zr = real(v(vtune)/i(vmeas))",
        "let zi = imag(v(vtune)/i(vmeas))",
        "wrdata filter_impedance.txt zr zi",
        "quit",
    ]
    return "\n".join(lines + control(steps))


def pfd_sources(corner, offsets):
    """Piecewise-linear ref and fb waveforms, with fb moved by each offset in turn, one a reference cycle."""
    vdd = corner["vdd"]
    high = PERIOD / 2 - EDGE
    waves = {"ref": [(0.0, 0.0)], "fb": [(0.0, 0.0)]}
    for index, offset in enumerate(offsets):
        start = (index + 0.5) * PERIOD
        for name, moved in (("ref", start), ("fb", start + offset)):
            waves[name] += [(moved, 0.0), (moved + EDGE, vdd), (moved + EDGE + high, vdd),
                            (moved + 2 * EDGE + high, 0.0)]
    return {name: " ".join(f"{when:.6e} {level:g}" for when, level in points) for name, points in waves.items()}


def pfd_deck(corner, offsets):
    """Detector with the real pump and filter: the overlap in phase, then the window flag at each offset."""
    waves = pfd_sources(corner, offsets)
    stop = (len(offsets) + 0.5) * PERIOD
    lines = header(corner, "Detector overlap and window") + [
        "* ref and fb through kit buffers",
        f"vrefsrc refsrc 0 pwl({waves['ref']})",
        f"vfbsrc fbsrc 0 pwl({waves['fb']})",
        "xdref refsrc ref vdrv 0 drvbuf",
        "xdfb fbsrc fb vdrv 0 drvbuf",
        "",
        "* pump at code 0, filter from vtune 0.9 V",
        "ven sen 0 {vdd}",
        "vlow slow 0 0",
        "xden sen en vdrv 0 drvbuf",
        "xdicp0 slow icp0 vdrv 0 drvbuf",
        "xdicp1 slow icp1 vdrv 0 drvbuf",
        "xdhold slow hold vdrv 0 drvbuf",
        "xdcal slow cal vdrv 0 drvbuf",
        "xpfd ref fb up upb dn dnb in_window vdd 0 pfd",
        "* both limits step from the bias block's vt_hold, as in the top",
        "xcp up upb dn dnb hold icp0 icp1 iref_cp vtune vt_hold vt_low vt_high en vdd 0 cp",
        "xlpf vtune vt_hold cal vdd 0 lpf",
        "xwinload in_window win_n vdrv 0 drvinv",
        "cwup up 0 2f",
        "cwupb upb 0 2f",
        "cwdn dn 0 2f",
        "cwdnb dnb 0 2f",
        f".ic v(vtune)={VTUNE} v(xlpf.zero)={VTUNE}",
        "",
    ]
    steps = [
        f"tran 20p {stop:.6e} 0 20p",
        "wrdata pfd_edges.txt v(ref) v(fb) v(upb) v(dn) v(in_window)",
        "quit",
    ]
    return "\n".join(lines + control(steps))


def overlap(wave, vdd, cycle):
    """Time that the up and down switches both conduct in one cycle with the inputs in phase."""
    half = vdd / 2
    start, stop = (cycle + 0.5) * PERIOD - 0.2e-9, (cycle + 1) * PERIOD
    def first(values, rising):
        times = measure.crossings(wave["time"], values, half, rising)
        times = times[(times > start) & (times < stop)]
        if times.size < 1:
            raise measure.MeasureError(f"no {'rising' if rising else 'falling'} pump drive in cycle {cycle}")
        return times[0]
    up_on, up_off = first(wave["upb"], False), first(wave["upb"], True)
    down_on, down_off = first(wave["dn"], True), first(wave["dn"], False)
    return min(up_off, down_off) - max(up_on, down_on)


def window(wave, vdd, offsets):
    """Half width of the in_window flag: the smallest offset of either sign at which it drops.

    The flag of each cycle is read just before the next reference edge, and the edge of the window is
    placed midway between the last offset that keeps it and the first that drops it.
    """
    edges = []
    for sign in (1, -1):
        kept, dropped = None, None
        for index, offset in enumerate(offsets):
            if offset * sign <= 0:
                continue
            moment = (index + 1.5) * PERIOD - 0.1e-9
            flag = np.interp(moment, wave["time"], wave["in_window"]) > vdd / 2
            if flag and dropped is None:
                kept = abs(offset)
            elif not flag and dropped is None:
                dropped = abs(offset)
        if kept is None or dropped is None:
            raise measure.MeasureError(f"the window flag never {'dropped' if kept else 'held'} for offsets "
                                       f"of sign {sign:+d}")
        edges.append((kept + dropped) / 2)
    return min(edges)


def pump_fit(corner):
    """Pump currents, filter values, pump capacitance, limits, window and overlap at one corner."""
    print(f"pump fit at {corner['corner']}, {corner['vdd']} V", flush=True)
    vdd = float(corner["vdd"])

    # pump currents, limits and capacitance
    log = run(corner, "pump_currents", pump_deck(corner))
    names = [f"i_{side}_{code}" for code in CODES for side in ("up", "down")] + ["c_vtune", "vt_low", "vt_high"]
    pump = read_figures(log, names)
    icp = {code: (pump[f"i_up_{code}"], pump[f"i_down_{code}"]) for code in CODES}
    if not all(0 < value < 1e-3 for pair in icp.values() for value in pair):
        raise measure.MeasureError(f"pump currents out of range: {icp}")

    # filter from its impedance
    run(corner, "filter_impedance", filter_deck(corner))
    wave = measure.read_wrdata(Path(corner["folder"]) / "filter_impedance.txt", ["real", "imag"])
    values = fit_filter(wave["time"], wave["real"] + 1j * wave["imag"])
    print(f"  filter: R {values['r_ohm'] / 1e3:.2f} kohm, C1 {values['c1_f'] * 1e12:.2f} pF, "
          f"C2 {values['c2_f'] * 1e12:.3f} pF, fit within {values['fit_error'] * 100:.2f}%", flush=True)

    # overlap in phase and the window
    offsets = [0.0] * SETTLE_CYCLES + list(WINDOW_OFFSETS) + list(-WINDOW_OFFSETS)
    run(corner, "pfd_edges", pfd_deck(corner, offsets))
    edges = measure.read_wrdata(Path(corner["folder"]) / "pfd_edges.txt", ["ref", "fb", "upb", "dn", "in_window"])
    overlap_s = overlap(edges, vdd, SETTLE_CYCLES - 1)
    window_s = window(edges, vdd, offsets)
    print(f"  detector: overlap {overlap_s * 1e9:.3f} ns, window {window_s * 1e9:.3f} ns", flush=True)

    return {
        "icp": icp,
        "filter": {name: values[name] for name in ("r_ohm", "c1_f", "c2_f")},
        "c_vtune_f": pump["c_vtune"],
        "vt_low_v": pump["vt_low"],
        "vt_high_v": pump["vt_high"],
        "pfd_window_s": float(window_s),
        "overlap_s": float(overlap_s),
    }
