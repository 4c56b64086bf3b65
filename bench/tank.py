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
# a tuning point fits the settling tail of its frequency, so a 12 ns run reads the settled value from 7 ns of periods
TUNING_STOP = 12e-9
TUNING_READ = 5e-9
# a point refused as unsettled runs once more, this many times longer, read over its second half
RETRY_FACTOR = 2
CONFIRM_STOP = 3 * TUNING_STOP
CONFIRM_READ = 2 * TUNING_STOP
PEAK_BANDS = (0, 15)
PEAK_STEP = 0.1
PEAK_TOP = 1.6
# a peak point closer than this to the 1.4 V point is left out, since the secant between the two would be noise
PEAK_CLEARANCE = 0.01
TAIL_LIMIT = 5e6
# the band search counts halved feedback over 192 halved reference cycles, so one count is 26.04 MHz
COUNT_HZ = 32 * 156.25e6 / 192
# lowest code with amp_ok on the loaded tank at band 8, one bench blocks run a corner on the re-centred tank
EXPECTED_LOWEST = {"tt": 11, "ss_hot": 29, "ff_cold": 0}
TRACK_POINTS = 9
# the far end of the drift: the other supply end, and 40 degrees toward the middle of the temperature range
SUPPLY_ENDS = (1.71, 1.89)
DRIFT_DEGREES = 40
HOTTEST = 125
# the far end's points start this far below its vt_high, since a peak below them fails the margin anyway
FAR_BELOW = 0.2
SPAN_LINE = re.compile(r"^\* tracking span: vt_hold_ref \+- (\d+(?:\.\d+)?) V$")
# nodes that a static point's own sources and start-up kick set
SET_ELSEWHERE = re.compile(r"^(band\d|b\d)(_src)?$|^(vt_src|vtune|vtune_pin|vtrack|track_src|track_step|da|db)$")


class Unsettled(MeasureError):
    """A frequency whose settling tail moves it further than TAIL_LIMIT."""


# deck parts

def tracking_drive(offset=0.0):
    """vtrack at vt_hold plus an offset through 10 kohm, the tracking DAC's output at and around mid-code.

    The DAC's mid-code follows vt_hold, so a copy of the bias block's vt_hold stands in for it at every supply
    and temperature, and the copy draws nothing from vt_hold. The DAC's output capacitor holds vtrack at its
    DC value: without it the tracking gates float on 10 kohm, the swing's onset kicks vtrack by about 22 mV,
    and the frequency creeps for tens of nanoseconds.
    """
    return [
        f"* tracking DAC stand-in, vtrack at vt_hold {offset:+.4f} V through 10 kohm",
        "etrack track_src track_step vt_hold 0 1",
        f"vtrack_offset track_step 0 {offset:.5f}",
        "rtrack track_src vtrack 10k",
        "ctrack vtrack 0 100p",
    ]


def loaded_tank(vdd, track=0.0):
    """The oscillator with every block that loads it in the top, as spice/reuna.sp wires them."""
    return [
        "* bias, oscillator, tank and bank",
        "xbias en ib_osc ib_amp ib_div ib_buf iref_cp vt_hold vdd 0 bias",
        "xcore da db s1 s2 sct b0 b1 b2 b3 b4 en ib_osc vdd_core 0 osc_core",
        "xxfmr da db s1 s2 sct 0 xfmr",
        "xbank s1 s2 band0 band1 band2 band3 vtune_pin vtrack vdd 0 bank",
        "vsense vtune vtune_pin 0",
        "",
        *tracking_drive(track),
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
    """vtune and frequency of a curve's highest measured point, and whether that point is the curve's last or first."""
    check_curves({"peak": curve})
    ordered = sorted(curve)
    index = max(range(len(ordered)), key=lambda item: ordered[item][1])
    return {"vtune": ordered[index][0], "hertz": ordered[index][1], "at_end": index == len(ordered) - 1,
            "at_start": index == 0}


def peak_margin(peaks, vt_high):
    """Smallest distance in V of a band's peak above vt_high, with that band."""
    if not peaks:
        raise MeasureError("no tuning peaks")
    if not np.isfinite(vt_high):
        raise MeasureError(f"vt_high {vt_high} is not a number")
    band = min(peaks, key=lambda owner: peaks[owner]["vtune"])
    return peaks[band]["vtune"] - vt_high, band


def lower_margin(margins):
    """Smallest of named peak margins in V, with its name."""
    if not margins:
        raise MeasureError("no peak margins")
    for name, value in margins.items():
        if not np.isfinite(value):
            raise MeasureError(f"the peak margin at {name} is not a number: {value}")
    name = min(margins, key=margins.get)
    return margins[name], name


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

def static_body(vdd, band, bias_code, vtune, track=0.0):
    return [
        *loaded_tank(vdd, track),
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
                 tail=False, track=0.0, retry=RETRY_FACTOR):
    """Frequency and swing of the loaded tank with vtune and the codes at DC, read once the amplitude has settled.

    Give vtune in volts, or above_hold to set it that far from vt_hold at the operating point; track sets vtrack
    that far from vt_hold. The operating point settles the varactor bodies and vt_hold before the first cycle,
    so the point has no sweep direction. With tail, the frequency is the end value of its settling tail rather
    than the mean after read_from, and a point whose tail is refused runs once more, retry times longer.
    """
    if (vtune is None) == (above_hold is None):
        raise ValueError("give exactly one of vtune and above_hold")
    place = {"vtune": vtune, "above_hold": above_hold}
    seed = seed_for(corner, bias_code)
    before = []
    if above_hold is not None and seed:
        vtune = seed["vt_hold"] + above_hold
    elif above_hold is not None:
        before = ["op", "let held = v(vt_hold)", f"let wanted = held + {above_hold:.5f}", "alter vvt dc = $&wanted"]
    body = static_body(corner["vdd"], band, bias_code, 0.8 if vtune is None else vtune, track)
    if seed:
        body += ["", f".include {seed['nodeset']}"]
    saves = ["v(s1)", "v(s2)", "v(vtune)", "v(vt_hold)", "v(vtrack)"]
    text = deck(corner, f"static point, band {band}", body, saves, stop, name, before)
    wave = simulate(corner, name, text, ["s1", "s2", "vtune", "vt_hold", "vtrack"])
    found = static_figures(wave, read_from)
    if tail:
        try:
            found["hertz"] = settled_frequency(wave["time"], wave["s1"] - wave["s2"], read_from)
        except Unsettled as refusal:
            if retry <= 1:
                raise
            print(f"  {name}: {refusal}; run again over {stop * retry * 1e9:.0f} ns", flush=True)
            return static_point(corner, band, bias_code, f"{name}_long", **place, stop=stop * retry, read_from=stop,
                                tail=tail, track=track, retry=1)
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
        **({"vtrack": float(np.mean(np.asarray(wave["vtrack"], float)[late]))} if "vtrack" in wave else {}),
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
        raise Unsettled(f"the frequency is not settling: the tail ends at {settled / 1e6:.1f} MHz "
                           f"against a mean of {last / 1e6:.1f} MHz")
    return settled


def tuning_point(corner, band, bias_code, name, where, stop=TUNING_STOP, read_from=TUNING_READ, tail=True, track=0.0):
    """One tuning point as a static point of its own, where is a vtune in volts or ("hold", offset)."""
    place = {"above_hold": where[1]} if isinstance(where, tuple) else {"vtune": where}
    return static_point(corner, band, bias_code, name, stop=stop, read_from=read_from, tail=tail, track=track,
                        **place)


def tuning_points():
    """Five points a band: both window ends, vt_hold and a step either side of it."""
    return [VTUNE_LOW, ("hold", -HOLD_SPAN), ("hold", 0.0), ("hold", HOLD_SPAN), VTUNE_HIGH]


def peak_points(vt_hold, first=1, clear=VTUNE_HIGH):
    """Points every PEAK_STEP above vt_hold + HOLD_SPAN up to PEAK_TOP, as offsets from vt_hold.

    first is the first step counted, 0 to include vt_hold + HOLD_SPAN itself. A point within PEAK_CLEARANCE
    of clear, a vtune that another point already measures, is left out.
    """
    if not np.isfinite(vt_hold):
        raise MeasureError(f"vt_hold {vt_hold} is not a number")
    offsets = []
    for count in range(first, 100):
        offset = round(HOLD_SPAN + count * PEAK_STEP, 6)
        if vt_hold + offset > PEAK_TOP + 1e-9:
            break
        if clear is None or abs(vt_hold + offset - clear) >= PEAK_CLEARANCE:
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


def run_points(jobs, run):
    """Every job's point from a pool of the bench's workers, dropping the queued ones once one point fails."""
    pool = ThreadPoolExecutor(workers(len(jobs)))
    try:
        futures = {job: pool.submit(run, job) for job in jobs}
        return {job: future.result() for job, future in futures.items()}
    finally:
        pool.shutdown(cancel_futures=True)


def tuning(corner, bias_code):
    """Every band over vtune 0.4 to 1.4 V on the loaded tank, with its coverage, overlap, steps, peaks and gain."""
    print("  tuning: five static points a band and points every 0.1 V above vt_hold + 0.12 V up to "
          f"{PEAK_TOP:g} V in bands {PEAK_BANDS[0]} and {PEAK_BANDS[1]}, each from its own operating point with "
          "the band fixed, seeded by the corner's one, so no point has a sweep direction", flush=True)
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

    measured = run_points(jobs, lambda job: run(*job))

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
    # coverage and overlap over vtune 0.4 to 1.4 V, leaving out the peak points above it
    window = {band: [point for point in curve if VTUNE_LOW - 1e-3 <= point[0] <= VTUNE_HIGH + 1e-3]
              for band, curve in curves.items()}
    low, high = coverage(window)
    slowest, fastest = gain_window(curves, vt_hold)
    lock_band = min(curves, key=lambda band: abs(frequency_at(curves[band], vt_hold) - TARGET_HZ))
    lock_slowest, lock_fastest = gain_window({lock_band: curves[lock_band]}, vt_hold)
    return {
        "f_low_ghz": low / 1e9,
        "f_high_ghz": high / 1e9,
        "band_overlap_mhz": band_overlap(window) / 1e6,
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


# tracking varactor

def tracking_span(path=ROOT / "spice" / "bank.sp"):
    """The tracking span in V from the bank netlist's one line "* tracking span: vt_hold_ref +- 0.40 V"."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no bank netlist to read the tracking span from")
    lines = [line.rstrip() for line in path.read_text(errors="replace").splitlines()
             if line.lstrip().startswith("*") and "tracking span" in line.lower()]
    if len(lines) != 1:
        raise MeasureError(f"{path}: {len(lines)} tracking span lines, exactly one needed")
    found = SPAN_LINE.match(lines[0])
    if not found:
        raise MeasureError(f"{path}: garbled tracking span line {lines[0]!r}")
    span = float(found[1])
    if not 0 < span < 1:
        raise MeasureError(f"{path}: a tracking span of {span:g} V lies outside 0 to 1 V")
    return span


def track_offsets(span, count=TRACK_POINTS):
    """vtrack offsets from vt_hold_ref, evenly spread from -span to +span with 0 among them."""
    if not (np.isfinite(span) and span > 0) or count < 3 or count % 2 == 0:
        raise MeasureError(f"no tracking points from a span of {span} V and {count} points")
    return [round(float(value), 6) for value in np.linspace(-span, span, count)]


def track_figures(curve, span):
    """Frequency gained from vt_hold_ref - span up to vt_hold_ref, and from there up to vt_hold_ref + span, in Hz.

    curve holds (vtrack offset from vt_hold_ref, frequency) points, with one at each end and one at 0.
    """
    def at(offset):
        found = [hertz for volts, hertz in curve if abs(volts - offset) < 1e-6]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} tracking points at vt_hold_ref {offset:+.3f} V, one needed")
        if not (np.isfinite(found[0]) and found[0] > 0):
            raise MeasureError(f"a bad tracking point at vt_hold_ref {offset:+.3f} V: {found[0]}")
        return found[0]

    if not (np.isfinite(span) and span > 0):
        raise MeasureError(f"a tracking span of {span} V")
    low, centre, high = at(-span), at(0.0), at(span)
    below, above = centre - low, high - centre
    return {"low_hz": below, "high_hz": above, "range_hz": min(below, above)}


def tracking(corner, bias_code, tuned):
    """The kept band's frequency against vtrack over vt_hold_ref +- the bank's tracking span, vtune at vt_hold.

    The point at vt_hold_ref is the band's own tuning point at vt_hold, with vtrack already at mid-span.
    """
    if not seed_for(corner, bias_code):
        raise MeasureError("the tracking points need the corner's operating point from the tuning")
    span = tracking_span()
    band = tuned["lock_band"]
    offsets = track_offsets(span)
    print(f"  tracking: band {band}, vtune at vt_hold, vtrack over vt_hold_ref +- {span:.2f} V at "
          f"{len(offsets)} static points", flush=True)

    # run every point but the centre, which the tuning measured
    jobs = [offset for offset in offsets if offset != 0]
    measured = run_points(jobs, lambda offset: tuning_point(
        corner, band, bias_code, f"track_b{band}_t{offset:+.3f}", ("hold", 0.0), track=offset))
    measured[0.0] = tuned["states"][band]

    curve = [(offset, measured[offset]["hertz"]) for offset in offsets]
    vt_hold_ref = measured[0.0]["vt_hold"]
    print("  tracking curve, vtrack (V) and frequency (GHz):", flush=True)
    for offset, hertz in curve:
        print(f"    {measured[offset].get('vtrack', vt_hold_ref + offset):.3f} {hertz / 1e9:.5f}", flush=True)
    found = track_figures(curve, span)
    print(f"  tracking range: {found['low_hz'] / 1e6:.1f} MHz below vt_hold_ref {vt_hold_ref:.3f} V and "
          f"{found['high_hz'] / 1e6:.1f} MHz above it", flush=True)
    return {
        "track_band": band,
        "track_span_v": span,
        "track_low_mhz": found["low_hz"] / 1e6,
        "track_high_mhz": found["high_hz"] / 1e6,
        "track_range_mhz": found["range_hz"] / 1e6,
    }


# peak at the far end of the drift

def far_end(corner):
    """The corner moved to the far end of its drift: the other supply end, and 40 degrees toward mid-range.

    At 1.8 V both ends lie equally far, and the higher one is taken, where vt_high sits highest.
    """
    vdd = corner["vdd"]
    supply = max(SUPPLY_ENDS, key=lambda end: (round(abs(end - vdd), 6), end))
    temp = corner.get("temp", 27.0)
    warmer = temp + DRIFT_DEGREES
    return dict(corner, vdd=supply, temp=warmer if warmer <= HOTTEST else temp - DRIFT_DEGREES,
                folder=Path(corner["folder"]) / "far_end", operating=None)


def far_vt_high(vt_high, vt_hold, vdd, far_vt_hold, far_vdd):
    """vt_high at the far end, moved with vt_hold and with the step of VDD/6 above it.

    The comparator trips a step of VDD/6 above vt_hold, so its measured threshold keeps its own offset from
    that step and follows the far end's vt_hold and supply.
    """
    values = (vt_high, vt_hold, vdd, far_vt_hold, far_vdd)
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"no vt_high at the far end from vt_high {vt_high} V, vt_hold {vt_hold} V at {vdd} V "
                           f"and vt_hold {far_vt_hold} V at {far_vdd} V")
    return vt_high + (far_vt_hold - vt_hold) + (far_vdd - vdd) / 6


def far_places(vt_hold, vt_high):
    """Peak points at the far end, from vt_hold + HOLD_SPAN on the same grid, but none more than FAR_BELOW under vt_high.

    A peak under the first point leaves that point the highest, with a margin under -FAR_BELOW + PEAK_STEP,
    so the row fails as it would with the lower points measured.
    """
    if not np.isfinite(vt_high):
        raise MeasureError(f"vt_high {vt_high} is not a number")
    places = [where for where in peak_points(vt_hold, first=0, clear=None)
              if vt_hold + where[1] >= vt_high - FAR_BELOW - 1e-9]
    if len(places) < 3:
        raise MeasureError(f"{len(places)} far-end points between {vt_high - FAR_BELOW:.3f} and {PEAK_TOP} V, "
                           "three or more needed")
    return places


def far_peak(corner, bias_code, tuned, vt_high):
    """The peak of the lower-peaking first or last band at the far end of the drift, the codes frozen."""
    band = min(PEAK_BANDS, key=lambda owner: tuned["peaks"][owner]["vtune"])
    far = far_end(corner)
    far["operating"] = operating_point(far, bias_code)
    far_high = far_vt_high(vt_high, tuned["vt_hold_v"], corner["vdd"], far["operating"]["vt_hold"], far["vdd"])
    print(f"  far end of the drift: band {band} at {far['vdd']:g} V and {far['temp']:g} C, bias code {bias_code} "
          f"frozen, vt_high {far_high:.3f} V there", flush=True)
    places = far_places(far["operating"]["vt_hold"], far_high)
    measured = run_points(places, lambda where: tuning_point(far, band, bias_code,
                                                             f"far_b{band}_h{where[1]:+.3f}", where))
    curve = sorted((point["vtune"], point["hertz"]) for point in measured.values())
    peak = tuning_peak(curve)
    edge = ", the last point, so the peak lies at or above it" if peak["at_end"] else ""
    edge = ", the first point, so the peak lies at or below it" if peak["at_start"] else edge
    print(f"  peak of band {band} at the far end: {peak['hertz'] / 1e9:.5f} GHz at {peak['vtune']:.3f} V{edge}",
          flush=True)
    return {"band": band, "vdd": far["vdd"], "temp": far["temp"], "vt_high": far_high, "curve": curve, "peak": peak}


def window_figures(tuning, vt_low, vt_high, far=None):
    """Peak margin above vt_high and fine range inside the comparators' window, printed with their parts.

    With far, the peak at the far end of the drift, the margin is the smaller of the two.
    """
    margin, margin_band = peak_margin(tuning["peaks"], vt_high)
    for band, peak in sorted(tuning["peaks"].items()):
        bound = ("at or above ", "at least ") if peak["at_end"] else ("", "")
        print(f"  peak of band {band} {bound[0]}{peak['vtune']:.3f} V, vt_high {vt_high:.3f} V, "
              f"margin {bound[1]}{peak['vtune'] - vt_high:+.3f} V", flush=True)
    margins = {"the trimmed code": margin}
    bounds = {"the trimmed code": "at least " if tuning["peaks"][margin_band]["at_end"] else ""}
    if far:
        far_high = far["vt_high"]
        margins["the far end"] = far["peak"]["vtune"] - far_high
        bounds["the far end"] = "at least " if far["peak"]["at_end"] else ""
        print(f"  peak of band {far['band']} at the far end {far['peak']['vtune']:.3f} V, vt_high {far_high:.3f} V "
              f"there, margin {bounds['the far end']}{margins['the far end']:+.3f} V", flush=True)
    lowest, where = lower_margin(margins)
    print(f"  peak margin: {bounds[where]}{lowest:+.3f} V, at {where}", flush=True)

    spans = fine_range(tuning["curves"], tuning["vt_hold_v"], (vt_low, vt_high))
    print(f"  fine range inside vt_low {vt_low:.3f} V to vt_high {vt_high:.3f} V, clipped to the measured span, "
          "from vt_hold down and up (MHz):", flush=True)
    for band, (below, above) in spans["bands"].items():
        print(f"    band {band:2d}: {below / 1e6:6.1f} {above / 1e6:6.1f}", flush=True)
    print(f"  smallest fine range: {spans['smallest'] / 1e6:.1f} MHz, band {spans['worst_band']} "
          f"{spans['worst_side']} vt_hold", flush=True)
    figures = {f"tuning_peak_band{band}_v": peak["vtune"] for band, peak in sorted(tuning["peaks"].items())}
    if far:
        figures["tuning_peak_far_v"] = far["peak"]["vtune"]
        figures["tuning_peak_margin_far_v"] = margins["the far end"]
    figures.update({
        "vt_low_v": vt_low,
        "vt_high_v": vt_high,
        "tuning_peak_margin_trim_v": margin,
        "tuning_peak_margin_v": lowest,
        "fine_range_mhz": spans["smallest"] / 1e6,
        "fine_below_mhz": spans["below"] / 1e6,
        "fine_above_mhz": spans["above"] / 1e6,
    })
    return figures
