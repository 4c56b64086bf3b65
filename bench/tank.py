"""Oscillator trim and tuning on the loaded tank"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "bench") not in sys.path:
    sys.path.insert(0, str(ROOT / "bench"))

from pll_measure import MeasureError, crossings, read_wrdata, settled_end  # noqa: E402
from spice_run import run_deck, workers  # noqa: E402

TARGET_HZ = 5.0e9
TRIM_BAND = 8
BIAS_BITS = 5
BAND_COUNT = 16
TOP_CODE = 2 ** BIAS_BITS - 1
TIME_STEP = 4e-12
LOGIC_PERIOD = 12.8e-9
VTUNE_LOW = 0.4
VTUNE_HIGH = 1.4
CLOCK_DELAY = 11e-9
TRIM_STOP = CLOCK_DELAY + LOGIC_PERIOD + 2e-9
STATIC_STOP = 16e-9
STATIC_READ = 12e-9
HOLD_SPAN = 0.12
# a tuning point fits the settling tail of its frequency, so a 10 ns run reads the settled value from 6 ns of periods
TUNING_STOP = 10e-9
TUNING_READ = 4e-9
CONFIRM_STOP = 3 * TUNING_STOP
CONFIRM_READ = 2 * TUNING_STOP
PEAK_BANDS = (0, 15)
PEAK_STEP = 0.1
# a peak point closer than this to the 1.4 V point is left out, since the secant between the two would be noise
PEAK_CLEARANCE = 0.01
TAIL_LIMIT = 5e6
# the band search counts halved feedback over 192 halved reference cycles, so one count is 26.04 MHz
COUNT_HZ = 32 * 156.25e6 / 192
# lowest code with amp_ok on the loaded tank at band 8, from the fresh-clone CI run of 474ea3b
EXPECTED_LOWEST = {"tt": 10, "ss_hot": 21, "ff_cold": 0}
# nodes that a static point's own sources and start-up kick set
SET_ELSEWHERE = re.compile(r"^(band\d|b\d)(_src)?$|^(vt_src|vtune|vtune_pin|da|db)$")


# deck parts

def loaded_tank(vdd):
    """The oscillator with every block that loads it in the top, as spice/reuna.sp wires them."""
    return [
        "* bias, oscillator, tank and bank",
        "xbias en ib_osc ib_amp ib_div ib_buf iref_cp vt_hold vdd 0 bias",
        "xcore da db s1 s2 sct b0 b1 b2 b3 b4 en ib_osc vdd_core 0 osc_core",
        "xxfmr da db s1 s2 sct 0 xfmr",
        "xbank s1 s2 band0 band1 band2 band3 vtune_pin vdd 0 bank",
        "vsense vtune vtune_pin 0",
        "",
        "* detector, feedback divider and output buffer",
        "xamp s1 s2 clk_logic amp_ok en ib_amp vdd 0 ampdet",
        "xdiv2 s1 s2 d2 en ib_div vdd 0 cml_div2",
        "xdiv16 d2 fb vdd 0 div16",
        "xbuf s1 s2 clk_p clk_n en ib_buf vdd 0 cml_buf",
        "xload clk_p clk_n vdd 0 ser_load",
        "",
        "* pump reference and detector inputs as in the top",
        "xlcp iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xfbp fb_b fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xfbn fb_b fb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88",
        "",
        "* wire estimates as in the top",
        "cw_s1 s1 0 5f",
        "cw_s2 s2 0 5f",
        "cw_d2 d2 0 5f",
        "cw_fb fb 0 10f",
        "cw_vtune vtune 0 5f",
        "",
        "* logic clock at 78.125 MHz through 1 kohm",
        f"vclk clk_src 0 pulse(0 {vdd:g} {CLOCK_DELAY:.4e} 100p 100p {LOGIC_PERIOD / 2 - 100e-12:.4e} {LOGIC_PERIOD:.4e})",
        "rclk clk_src clk_logic 1k",
        "",
        "* start-up kick on the primary",
        ".ic v(da)=0.26 v(db)=0.24",
    ]


def code_sources(name, width, steps, vdd):
    """One PWL source a bit, stepping through (time, code) pairs with 100 ps edges, each through 1 kohm."""
    lines = []
    for bit in range(width):
        points = []
        level = None
        for when, code in steps:
            value = vdd * ((code >> bit) & 1)
            if level is None:
                points.append((0.0, value))
            elif value != level:
                points += [(when, level), (when + 100e-12, value)]
            level = value
        text = " ".join(f"{when:.4e} {value:g}" for when, value in points)
        lines += [f"v{name}{bit} {name}{bit}_src 0 pwl({text})", f"r{name}{bit} {name}{bit}_src {name}{bit} 1k"]
    return lines


def deck_head(corner, title, body):
    return [
        f"Reuna {title} at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT}/spice/div16.sp",
        f".include {ROOT}/bench/ser_load.sp",
        *([f".temp {corner['temp']:g}"] if "temp" in corner else []),
        "",
        "* supplies, the core apart so its current reads alone",
        f"vdd vdd 0 {corner['vdd']:g}",
        f"vdd_core vdd_core 0 {corner['vdd']:g}",
        f"ven en_src 0 {corner['vdd']:g}",
        "ren en_src en 1k",
        "",
        *body,
        "",
    ]


def deck(corner, title, body, saves, stop, name, before=()):
    lines = [
        *deck_head(corner, title, body),
        ".control",
        "set num_threads=1",
        "option trtol=1",
        *before,
        f"save {' '.join(saves)}",
        f"tran {TIME_STEP:.0e} {stop:.4e} 0 {TIME_STEP:.0e}",
        f"wrdata {name}.txt {' '.join(saves)}",
        "rusage time",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner, name, text, names):
    """Run one deck in the corner's folder and read its waveforms; any ngspice error fails."""
    run_deck(corner["folder"], name, text)
    return read_wrdata(Path(corner["folder"]) / f"{name}.txt", names)


# measurements on waveforms

def rising_edges(time, value):
    """Rising zero crossings of an oscillator waveform, refused where it did not run."""
    rises = crossings(time, value, 0.0, True)
    if rises.size < 3:
        raise MeasureError("fewer than three rising crossings; the oscillator did not run")
    return rises


def amplitude(time, value, start, stop):
    """Half the peak-to-peak of value between start and stop."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasureError(f"no samples between {start:.3e} and {stop:.3e} s")
    return float(np.ptp(value[inside]) / 2)


def level_at(time, value, moment):
    time = np.asarray(time, float)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.3e} s lies outside the run")
    return float(np.interp(moment, time, value))


def check_curves(curves):
    if not curves:
        raise MeasureError("no tuning curves")
    for band, curve in curves.items():
        if len(curve) < 2:
            raise MeasureError(f"band {band} has {len(curve)} points, two or more needed")
        for vtune, hertz in curve:
            if not (np.isfinite(vtune) and np.isfinite(hertz)) or hertz <= 0:
                raise MeasureError(f"band {band} has a bad point ({vtune}, {hertz})")


def coverage(curves):
    """Lowest and highest frequency over every band, in Hz."""
    check_curves(curves)
    every = [hertz for curve in curves.values() for _, hertz in curve]
    return min(every), max(every)


def band_overlap(curves):
    """Smallest overlap in Hz of adjacent bands' frequency ranges; negative where a gap is left."""
    check_curves(curves)
    bands = sorted(curves)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise MeasureError(f"bands {bands} are not two or more adjacent codes")
    overlaps = []
    for low, high in zip(bands[:-1], bands[1:]):
        first = [hertz for _, hertz in curves[low]]
        second = [hertz for _, hertz in curves[high]]
        overlaps.append(min(max(first), max(second)) - max(min(first), min(second)))
    return min(overlaps)


def frequency_at(curve, vtune):
    """Frequency on a curve at vtune, by linear interpolation inside its span."""
    volts = np.array([point[0] for point in curve])
    hertz = np.array([point[1] for point in curve])
    if not volts.min() <= vtune <= volts.max():
        raise MeasureError(f"vtune {vtune:.3f} V lies outside the curve ({volts.min():.3f} to {volts.max():.3f} V)")
    return float(np.interp(vtune, volts, hertz))


def rising_span(curve, start, end):
    """Frequency gained from start up to end along a curve, stopping at the last point before the curve falls.

    An end between two measured points takes the frequency on their secant.
    """
    origin = frequency_at(curve, start)
    volts_before, hertz_before = start, origin
    for volts, hertz in curve:
        if volts <= start:
            continue
        if hertz < hertz_before:
            break
        if volts >= end:
            hertz_before += (hertz - hertz_before) * (end - volts_before) / (volts - volts_before)
            break
        volts_before, hertz_before = volts, hertz
    return hertz_before - origin


def fine_range(curves, vt_hold, window):
    """Each band's frequency span in Hz from vt_hold down and up to the ends of its monotonic window.

    The window is vt_low to vt_high clipped to the measured span. Returns the spans by band, the smallest below
    and above, and the band and side of the smallest of all.
    """
    check_curves(curves)
    vt_low, vt_high = window
    if not (np.isfinite(vt_low) and np.isfinite(vt_high)) or vt_low >= vt_high:
        raise MeasureError(f"the comparator window {vt_low} to {vt_high} V is not a window")
    spans = {}
    for band, points in sorted(curves.items()):
        curve = sorted(points)
        low, high = max(vt_low, curve[0][0]), min(vt_high, curve[-1][0])
        if not low <= vt_hold <= high:
            raise MeasureError(f"vt_hold {vt_hold:.3f} V lies outside band {band}'s window {low:.3f} to {high:.3f} V")

        # mirror the curve so the span below is a rise too
        mirrored = [(-volts, -hertz) for volts, hertz in reversed(curve)]
        spans[band] = (rising_span(mirrored, -vt_hold, -low), rising_span(curve, vt_hold, high))
    below = min(span[0] for span in spans.values())
    above = min(span[1] for span in spans.values())
    worst = min(((band, side) for band in spans for side in (0, 1)), key=lambda item: spans[item[0]][item[1]])
    return {"bands": spans, "below": below, "above": above, "worst_band": worst[0],
            "worst_side": ("below", "above")[worst[1]], "smallest": min(below, above)}


def tuning_peak(curve):
    """vtune and frequency of a curve's highest measured point, and whether that point is the curve's last."""
    check_curves({"peak": curve})
    ordered = sorted(curve)
    index = max(range(len(ordered)), key=lambda item: ordered[item][1])
    return {"vtune": ordered[index][0], "hertz": ordered[index][1], "at_end": index == len(ordered) - 1}


def peak_margin(peaks, vt_high):
    """Smallest distance in V of a band's peak above vt_high, with that band."""
    if not peaks:
        raise MeasureError("no tuning peaks")
    if not np.isfinite(vt_high):
        raise MeasureError(f"vt_high {vt_high} is not a number")
    band = min(peaks, key=lambda owner: peaks[owner]["vtune"])
    return peaks[band]["vtune"] - vt_high, band


def bank_dnl(steps):
    """Largest distance of a code step from the mean of its neighbouring steps, as a share of that mean.

    An end step has one neighbour and takes it alone. Returns the share and the code where the step starts.
    """
    codes = sorted(steps)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError(f"steps from codes {codes} are not two or more adjacent steps")
    if not all(np.isfinite(steps[code]) for code in codes):
        raise MeasureError(f"a step between codes is not a number: {steps}")
    worst = None
    for code in codes:
        neighbours = [steps[other] for other in (code - 1, code + 1) if other in steps]
        mean = sum(neighbours) / len(neighbours)
        if mean == 0:
            raise MeasureError(f"the steps beside code {code} average zero")
        share = abs(steps[code] - mean) / abs(mean)
        if worst is None or share > worst[0]:
            worst = (share, code)
    return worst


def gain_window(curves, vt_hold, span=0.3):
    """Smallest and largest |dF/dV| in Hz/V between neighbouring points within span of vt_hold, over every band."""
    check_curves(curves)
    slopes = []
    for curve in curves.values():
        for (v1, f1), (v2, f2) in zip(curve[:-1], curve[1:]):
            middle = (v1 + v2) / 2
            if abs(middle - vt_hold) <= span and v2 > v1:
                slopes.append(abs(f2 - f1) / (v2 - v1))
    if not slopes:
        raise MeasureError(f"no curve points within {span} V of vt_hold {vt_hold:.3f} V")
    return min(slopes), max(slopes)


# trim

def trim_run(corner, code):
    """Secondary amplitude and the detector's last decision at one bias code, band 8, vtune held at vt_hold."""
    vdd = corner["vdd"]
    body = [
        *loaded_tank(vdd),
        "",
        "* codes through 1 kohm",
        *code_sources("b", BIAS_BITS, [(0.0, code)], vdd),
        *code_sources("band", 4, [(0.0, TRIM_BAND)], vdd),
        "",
        "* vtune held at vt_hold through the calibration switch",
        "rhold vt_hold vtune 1k",
        ".ic v(vtune)=0.8",
    ]
    name = f"trim_code{code}"
    saves = ["v(s1)", "v(s2)", "v(amp_ok)", "v(vt_hold)", "i(vdd_core)"]
    text = deck(corner, f"bias trim code {code}", body, saves, TRIM_STOP, name)
    wave = simulate(corner, name, text, ["s1", "s2", "amp_ok", "vt_hold", "idd"])

    # read the second decision, because the detector's gate bias settles over the first clock period
    last_edge = CLOCK_DELAY + LOGIC_PERIOD
    decided = level_at(wave["time"], wave["amp_ok"], last_edge + 1e-9) > vdd / 2
    swing = amplitude(wave["time"], wave["s1"] - wave["s2"], last_edge - 3e-9, last_edge)
    print(f"  trim: code {code}, amplitude {swing:.3f} V, amp_ok {int(decided)}", flush=True)
    return swing, decided, level_at(wave["time"], wave["vt_hold"], last_edge)


def search(corner):
    """Binary search for the lowest bias code with amp_ok at band 8, then one code of margin, as the controller does."""
    amplitudes, decisions = {}, {}
    code = 0
    for bit in reversed(range(BIAS_BITS)):
        trial = code | (1 << bit)
        amplitudes[trial], decisions[trial], _ = trim_run(corner, trial)
        if not decisions[trial]:
            code = trial
    lowest = code + 1
    if code == 0:
        amplitudes[0], decisions[0], _ = trim_run(corner, 0)
        if decisions[0]:
            lowest = 0
    if lowest > TOP_CODE:
        raise MeasureError(f"no bias code gives amp_ok at {corner['corner']}")
    if lowest not in decisions:
        amplitudes[lowest], decisions[lowest], _ = trim_run(corner, lowest)
    if not decisions[lowest]:
        raise MeasureError(f"code {lowest}, one above the last failing code, does not give amp_ok either")
    chosen = min(lowest + 1, TOP_CODE)
    if chosen not in decisions:
        amplitudes[chosen], decisions[chosen], _ = trim_run(corner, chosen)
    if not decisions[chosen]:
        raise MeasureError(f"the margin code {chosen} loses amp_ok")
    return {"code": chosen, "lowest": lowest, "amplitude_v": amplitudes[lowest], "amp_ok": decisions[chosen],
            "codes": amplitudes, "bracketed": False}


def bracket(corner, expected):
    """Lowest passing code from two runs, amp_ok at the expected code and none one code lower, or None."""
    codes = [expected] if expected == 0 else [expected - 1, expected]
    with ThreadPoolExecutor(workers(len(codes))) as pool:
        runs = dict(zip(codes, pool.map(lambda code: trim_run(corner, code), codes)))
    if not runs[expected][1] or (expected > 0 and runs[expected - 1][1]):
        return None
    amplitudes = {code: found[0] for code, found in runs.items()}
    # amplitude rises with the code, so the margin code above a passing code passes too
    return {"code": min(expected + 1, TOP_CODE), "lowest": expected, "amplitude_v": amplitudes[expected],
            "amp_ok": True, "codes": amplitudes, "bracketed": True}


def trim(corner, expected=None):
    """The controller's trim result: a two-run bracket around the expected code, the full search where it fails."""
    if expected is None:
        expected = EXPECTED_LOWEST.get(corner["corner"])
    if expected is not None:
        found = bracket(corner, expected)
        if found:
            return found
        print(f"  trim: the bracket at code {expected} failed, so the full search runs", flush=True)
    return search(corner)


# static points

def static_body(vdd, band, bias_code, vtune):
    return [
        *loaded_tank(vdd),
        "",
        "* codes through 1 kohm",
        *code_sources("b", BIAS_BITS, [(0.0, bias_code)], vdd),
        *code_sources("band", 4, [(0.0, band)], vdd),
        "",
        "* vtune at DC through 300 ohm",
        f"vvt vt_src 0 {vtune:.5f}",
        "rvt vt_src vtune 300",
    ]


def read_nodes(path):
    """Node voltages that ngspice's print all wrote, one "name = value" a line; branch currents are left out."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no node voltages")
    nodes = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        parts = line.split(" = ")
        try:
            value = float(parts[1]) if len(parts) == 2 else float("nan")
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise MeasureError(f"{path}: not a node voltage: {line[:60]!r}")
        if "#" not in parts[0]:
            nodes[parts[0].strip()] = value
    if "vt_hold" not in nodes:
        raise MeasureError(f"{path}: no vt_hold among {len(nodes)} nodes")
    return nodes


def nodeset_lines(nodes):
    """A .nodeset of every node that no source or .ic of a static point sets."""
    kept = [f"v({name})={value:.6g}" for name, value in sorted(nodes.items()) if not SET_ELSEWHERE.match(name)]
    if not kept:
        raise MeasureError("no node to seed")
    lines = [".nodeset"]
    for entry in kept:
        if len(lines[-1]) + len(entry) > 200:
            lines.append("+")
        lines[-1] += " " + entry
    return lines


def operating_point(corner, bias_code):
    """vt_hold and a nodeset for the corner's static points, from one operating point of the loaded tank.

    At ff_cold the kit's operating point of the loaded tank fails plain Newton and takes about 4,000
    iterations of gmin stepping, some 2 s in every deck; seeded with this one it converges in about ten and
    lands on the same solution. Band 15 seeds every band, while band 7 left band 15 gmin-stepping.
    """
    name = "operating_point"
    body = static_body(corner["vdd"], BAND_COUNT - 1, bias_code, 0.8)
    lines = [*deck_head(corner, "operating point", body), ".control", "set num_threads=1", "op",
             f"print all > {name}_nodes.txt", "quit", ".endc", ".end"]
    run_deck(corner["folder"], name, "\n".join(lines) + "\n")
    nodes = read_nodes(Path(corner["folder"]) / f"{name}_nodes.txt")
    path = Path(corner["folder"]) / "nodeset.spice"
    path.write_text("\n".join(["* seed for the static points, written by bench/tank.py", *nodeset_lines(nodes)]) + "\n")
    print(f"  operating point: vt_hold {nodes['vt_hold']:.4f} V, {len(nodes)} nodes seed the static points",
          flush=True)
    return {"vt_hold": nodes["vt_hold"], "nodeset": str(path), "vdd": corner["vdd"], "temp": corner.get("temp"),
            "bias_code": bias_code}


def seed_for(corner, bias_code):
    """The corner's operating point where it was taken at this supply, temperature and bias code, else None."""
    seed = corner.get("operating")
    if seed and (seed["vdd"], seed["temp"], seed["bias_code"]) == (corner["vdd"], corner.get("temp"), bias_code):
        return seed
    return None


def static_point(corner, band, bias_code, name, vtune=None, above_hold=None, stop=STATIC_STOP, read_from=STATIC_READ,
                 tail=False):
    """Frequency and swing of the loaded tank with vtune and the codes at DC, read once the amplitude has settled.

    Give vtune in volts, or above_hold to set it that far from vt_hold at the operating point. The operating
    point settles the varactor bodies and vt_hold before the first cycle, so the point has no sweep direction.
    With tail, the frequency is the end value of its settling tail rather than the mean after read_from.
    """
    if (vtune is None) == (above_hold is None):
        raise ValueError("give exactly one of vtune and above_hold")
    seed = seed_for(corner, bias_code)
    before = []
    if above_hold is not None and seed:
        vtune = seed["vt_hold"] + above_hold
    elif above_hold is not None:
        before = ["op", "let held = v(vt_hold)", f"let wanted = held + {above_hold:.5f}", "alter vvt dc = $&wanted"]
    body = static_body(corner["vdd"], band, bias_code, 0.8 if vtune is None else vtune)
    if seed:
        body += ["", f".include {seed['nodeset']}"]
    saves = ["v(s1)", "v(s2)", "v(vtune)", "v(vt_hold)"]
    text = deck(corner, f"static point, band {band}", body, saves, stop, name, before)
    wave = simulate(corner, name, text, ["s1", "s2", "vtune", "vt_hold"])
    found = static_figures(wave, read_from)
    if tail:
        found["hertz"] = settled_frequency(wave["time"], wave["s1"] - wave["s2"], read_from)
    print(f"  {name}: band {band}, vtune {found['vtune']:.3f} V, {found['hertz'] / 1e9:.4f} GHz, "
          f"{found['amplitude']:.3f} V", flush=True)
    return found


def static_figures(wave, read_from=STATIC_READ):
    """Frequency, amplitude, common level, vt_hold and start-up of a static point's waveform.

    amp_ok is not read here, because a 16 ns run holds only the detector's first clocked decision.
    """
    time = np.asarray(wave["time"], float)
    differential = np.asarray(wave["s1"], float) - np.asarray(wave["s2"], float)
    late = time >= read_from
    rises = rising_edges(time[late], differential[late])
    swing = amplitude(time, differential, read_from, time[-1])
    grown = np.nonzero(np.abs(differential) >= 0.5 * swing)[0]
    return {
        "hertz": float((rises.size - 1) / (rises[-1] - rises[0])),
        "vtune": float(np.mean(np.asarray(wave["vtune"], float)[late])),
        "amplitude": swing,
        "common": float(np.mean((np.asarray(wave["s1"], float)[late] + np.asarray(wave["s2"], float)[late]) / 2)),
        "vt_hold": float(np.mean(np.asarray(wave["vt_hold"], float)[late])),
        "startup": {"bias_settle_s": 0.0, "osc_start_s": float(time[grown[0]])},
    }


# tuning

def settled_frequency(time, differential, read_from):
    """Frequency that the oscillation settles to, the end value of an exponential fitted to its periods.

    The varactor bodies and bank nodes follow the growing swing behind their resistors, so the frequency
    creeps for several nanoseconds after the amplitude has grown; fitting that tail lets a short run give the
    settled value. A tail that would move the frequency by more than TAIL_LIMIT is refused as unsettled.
    """
    time, differential = np.asarray(time, float), np.asarray(differential, float)
    rises = rising_edges(time, differential)
    rises = rises[rises >= read_from]
    if rises.size < 12:
        raise MeasureError(f"only {rises.size} rising crossings after {read_from:.3e} s, twelve needed")
    middles = (rises[1:] + rises[:-1]) / 2 - rises[0]
    hertz = 1 / np.diff(rises)
    settled = settled_end(middles, hertz, np.geomspace(0.3e-9, 8e-9, 120))
    last = float((rises.size - 1) / (rises[-1] - rises[0]))
    if not np.isfinite(settled) or abs(settled - last) > TAIL_LIMIT:
        raise MeasureError(f"the frequency is not settling: the tail ends at {settled / 1e6:.1f} MHz "
                           f"against a mean of {last / 1e6:.1f} MHz")
    return settled


def tuning_point(corner, band, bias_code, name, where, stop=TUNING_STOP, read_from=TUNING_READ, tail=True):
    """One tuning point as a static point of its own, where is a vtune in volts or ("hold", offset)."""
    place = {"above_hold": where[1]} if isinstance(where, tuple) else {"vtune": where}
    return static_point(corner, band, bias_code, name, stop=stop, read_from=read_from, tail=tail, **place)


def tuning_points():
    """Five points a band: both window ends, vt_hold and a step either side of it."""
    return [VTUNE_LOW, ("hold", -HOLD_SPAN), ("hold", 0.0), ("hold", HOLD_SPAN), VTUNE_HIGH]


def peak_points(vt_hold):
    """Points every PEAK_STEP above vt_hold + HOLD_SPAN, up to short of the 1.4 V point, as offsets from vt_hold."""
    if not np.isfinite(vt_hold):
        raise MeasureError(f"vt_hold {vt_hold} is not a number")
    offsets = []
    for count in range(1, 100):
        offset = round(HOLD_SPAN + count * PEAK_STEP, 6)
        if vt_hold + offset >= VTUNE_HIGH - PEAK_CLEARANCE:
            break
        offsets.append(("hold", offset))
    return offsets


def hold_steps(at_hold):
    """Signed step in Hz from each code to the next at vt_hold, positive where the higher code runs slower."""
    bands = sorted(at_hold)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise MeasureError(f"bands {bands} are not two or more adjacent codes")
    for band in bands:
        if not np.isfinite(at_hold[band]) or at_hold[band] <= 0:
            raise MeasureError(f"band {band} has a bad frequency at vt_hold: {at_hold[band]}")
    return {band: at_hold[band] - at_hold[band + 1] for band in bands[:-1]}


def search_residual(steps, count=COUNT_HZ):
    """Worst offset in Hz of the kept band at vt_hold from the target, below and above it.

    The search keeps whichever bracketing code counted nearer the target, so the kept band lies at most half
    its step to the neighbour plus one count from the target. A band kept above the target leaves the loop
    to pull it down across half the step to the slower code, and one kept below across half the step to the
    faster code; a step of the wrong sign still spaces the two codes, so its size is taken.
    """
    if not steps:
        raise MeasureError("no steps between codes")
    sizes = [abs(step) for step in steps.values()]
    if not all(np.isfinite(sizes)):
        raise MeasureError(f"a step between codes is not a number: {steps}")
    worst = max(sizes) / 2 + count
    return -worst, worst


def confirm(corner, bias_code, points):
    """Largest |difference| in Hz between the short runs and runs three times longer at the smallest swings."""
    chosen = sorted(points, key=lambda item: item[2]["amplitude"])[:2]
    with ThreadPoolExecutor(workers(len(chosen))) as pool:
        long_runs = list(pool.map(lambda index: tuning_point(corner, chosen[index][0], bias_code, f"confirm{index}",
                                                             chosen[index][1], CONFIRM_STOP, CONFIRM_READ, False),
                                  range(len(chosen))))
    differences = []
    for (band, where, short), settled in zip(chosen, long_runs):
        differences.append(abs(settled["hertz"] - short["hertz"]))
        print(f"  confirmation: band {band}, {short['amplitude']:.3f} V, {short['hertz'] / 1e9:.5f} GHz short, "
              f"{settled['hertz'] / 1e9:.5f} GHz over {CONFIRM_STOP * 1e9:.0f} ns", flush=True)
    return max(differences)


def tuning(corner, bias_code):
    """Every band over vtune 0.4 to 1.4 V on the loaded tank, with its coverage, overlap, steps, peaks and gain."""
    print("  tuning: five static points a band and points every 0.1 V above vt_hold + 0.12 V in bands "
          f"{PEAK_BANDS[0]} and {PEAK_BANDS[1]}, each from its own operating point with the band fixed, "
          "seeded by the corner's one, so no point has a sweep direction", flush=True)
    wanted = tuning_points()
    hold = wanted.index(("hold", 0.0))
    if not seed_for(corner, bias_code):
        corner["operating"] = operating_point(corner, bias_code)
    places = {band: list(wanted) for band in range(BAND_COUNT)}
    for band in PEAK_BANDS:
        places[band] += peak_points(corner["operating"]["vt_hold"])
    jobs = [(band, index) for band in range(BAND_COUNT) for index in range(len(places[band]))]

    def run(band, index):
        return tuning_point(corner, band, bias_code, f"tuning_b{band}_p{index}", places[band][index])

    # drop the queued points once one point fails, rather than running them for nothing
    pool = ThreadPoolExecutor(workers(len(jobs)))
    try:
        futures = {job: pool.submit(run, *job) for job in jobs}
        measured = {job: future.result() for job, future in futures.items()}
    finally:
        pool.shutdown(cancel_futures=True)

    found = {band: [measured[(band, index)] for index in range(len(places[band]))] for band in range(BAND_COUNT)}
    curves = {band: sorted((point["vtune"], point["hertz"]) for point in points) for band, points in found.items()}
    states = {band: points[hold] for band, points in found.items()}
    vt_hold = states[TRIM_BAND]["vt_hold"]
    peaks = {band: tuning_peak(curves[band]) for band in PEAK_BANDS}
    for band, peak in peaks.items():
        edge = ", the last point, so the peak lies at or above it" if peak["at_end"] else ""
        print(f"  peak of band {band}: {peak['hertz'] / 1e9:.5f} GHz at {peak['vtune']:.3f} V{edge}", flush=True)

    everything = [(band, where, point) for band, points in found.items() for where, point in zip(places[band], points)]
    confirmation = confirm(corner, bias_code, everything)
    steps = hold_steps({band: state["hertz"] for band, state in states.items()})
    residual = search_residual(steps)
    dnl, dnl_code = bank_dnl(steps)
    print("  steps at vt_hold, code to code (MHz): " + " ".join(f"{step / 1e6:.1f}" for step in steps.values()),
          flush=True)
    print(f"  bank dnl: {dnl:.3f} at the step from code {dnl_code} to {dnl_code + 1}", flush=True)
    print(f"  search residual: {residual[0] / 1e6:.1f} to {residual[1] / 1e6:+.1f} MHz, half the largest step "
          f"and one count of {COUNT_HZ / 1e6:.2f} MHz", flush=True)
    low, high = coverage(curves)
    slowest, fastest = gain_window(curves, vt_hold)
    lock_band = min(curves, key=lambda band: abs(frequency_at(curves[band], vt_hold) - TARGET_HZ))
    lock_slowest, lock_fastest = gain_window({lock_band: curves[lock_band]}, vt_hold)
    return {
        "f_low_ghz": low / 1e9,
        "f_high_ghz": high / 1e9,
        "band_overlap_mhz": band_overlap(curves) / 1e6,
        "vt_hold_v": vt_hold,
        "curves": curves,
        "states": states,
        "peaks": peaks,
        "steps": steps,
        "band_step_min_mhz": min(steps.values()) / 1e6,
        "band_step_max_mhz": max(steps.values()) / 1e6,
        "bank_dnl": dnl,
        "bank_dnl_code": dnl_code,
        "residual_hz": residual,
        "tuning_confirm_mhz": confirmation / 1e6,
        "kvco_min_mhz_per_v": slowest / 1e6,
        "kvco_max_mhz_per_v": fastest / 1e6,
        "lock_band": lock_band,
        "kvco_lock_min_mhz_per_v": lock_slowest / 1e6,
        "kvco_lock_max_mhz_per_v": lock_fastest / 1e6,
    }


def window_figures(tuning, vt_low, vt_high):
    """Peak margin above vt_high and fine range inside the comparators' window, printed with their parts."""
    margin, margin_band = peak_margin(tuning["peaks"], vt_high)
    for band, peak in sorted(tuning["peaks"].items()):
        bound = ("at or above ", "at least ") if peak["at_end"] else ("", "")
        print(f"  peak of band {band} {bound[0]}{peak['vtune']:.3f} V, vt_high {vt_high:.3f} V, "
              f"margin {bound[1]}{peak['vtune'] - vt_high:+.3f} V", flush=True)
    bound = "at least " if tuning["peaks"][margin_band]["at_end"] else ""
    print(f"  peak margin: {bound}{margin:+.3f} V, band {margin_band}", flush=True)

    spans = fine_range(tuning["curves"], tuning["vt_hold_v"], (vt_low, vt_high))
    print(f"  fine range inside vt_low {vt_low:.3f} V to vt_high {vt_high:.3f} V, clipped to the measured span, "
          "from vt_hold down and up (MHz):", flush=True)
    for band, (below, above) in spans["bands"].items():
        print(f"    band {band:2d}: {below / 1e6:6.1f} {above / 1e6:6.1f}", flush=True)
    print(f"  smallest fine range: {spans['smallest'] / 1e6:.1f} MHz, band {spans['worst_band']} "
          f"{spans['worst_side']} vt_hold", flush=True)
    figures = {f"tuning_peak_band{band}_v": peak["vtune"] for band, peak in sorted(tuning["peaks"].items())}
    figures.update({
        "vt_low_v": vt_low,
        "vt_high_v": vt_high,
        "tuning_peak_margin_v": margin,
        "fine_range_mhz": spans["smallest"] / 1e6,
        "fine_below_mhz": spans["below"] / 1e6,
        "fine_above_mhz": spans["above"] / 1e6,
    })
    return figures
