"""Oscillator trim and tuning on the loaded tank"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "bench") not in sys.path:
    sys.path.insert(0, str(ROOT / "bench"))

from pll_measure import MeasureError, crossings, read_wrdata  # noqa: E402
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
START = 6e-9
BAND_SETTLE = 2e-9
RAMP = 10e-9
TARGETS = tuple(round(VTUNE_LOW + 0.1 * step, 2) for step in range(11))
RAMP_WINDOW = 0.05
RAMP_OVERRUN = 0.08
CLOCK_DELAY = 11e-9
TRIM_STOP = CLOCK_DELAY + LOGIC_PERIOD + 2e-9
TUNING_RUNS = 2
STEP_AT = 24e-9
STEP_SIZE = 0.05
STEP_STOP = 44e-9
STATIC_STOP = 16e-9
STATIC_READ = 12e-9
# lowest code with amp_ok on the loaded tank at band 8, from the fresh-clone CI run of 474ea3b
EXPECTED_LOWEST = {"tt": 10, "ss_hot": 21, "ff_cold": 0}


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


def deck(corner, title, body, saves, stop, name, before=()):
    lines = [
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


def period_means(time, value, rises):
    """Mean of value over each period between successive rising crossings, which removes ripple at the oscillation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    area = np.concatenate([[0.0], np.cumsum((value[1:] + value[:-1]) / 2 * np.diff(time))])
    ends = np.interp(rises, time, area)
    return np.diff(ends) / np.diff(rises)


def curve_from_ramp(time, differential, vtune, start, stop, targets, half_width=RAMP_WINDOW):
    """(vtune, Hz) at each target vtune along a ramp, from a straight line through the periods within half_width."""
    rises = rising_edges(time, differential)
    middles, hertz = (rises[1:] + rises[:-1]) / 2, 1 / np.diff(rises)
    volts = period_means(time, vtune, rises)
    inside = (middles >= start) & (middles <= stop)
    middles, hertz, volts = middles[inside], hertz[inside], volts[inside]
    if middles.size < 2:
        raise MeasureError(f"no whole periods on the ramp from {start:.3e} to {stop:.3e} s")
    curve = []
    for target in targets:
        near = np.abs(volts - target) <= half_width
        if near.sum() < 3:
            raise MeasureError(f"only {near.sum()} periods within {half_width} V of vtune {target:.2f} V")
        slope, offset = np.polyfit(volts[near] - target, hertz[near], 1)
        curve.append((float(target), float(offset)))
    return curve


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


def fine_range(curves, vt_hold):
    """Smallest frequency span in Hz from vt_hold to each end of the vtune range, over every band.

    The span is taken as a magnitude, so it holds for either sign of the oscillator gain.
    """
    check_curves(curves)
    below, above = [], []
    for curve in curves.values():
        centre = frequency_at(curve, vt_hold)
        below.append(abs(centre - curve[0][1]))
        above.append(abs(curve[-1][1] - centre))
    return min(below), min(above)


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


def step_capacitance(time, current, step, at, stop, window=3e-9):
    """Capacitance from the charge that a voltage step draws, each charge level averaged over window to drop the ripple.

    No leakage is taken off, because the varactor gates draw none and the charge before the step wanders by
    about a femtocoulomb, which a slope fitted there would stretch over the whole settling time.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    before = (time >= at - window) & (time < at)
    after = (time >= stop - window) & (time <= stop)
    if before.sum() < 10 or after.sum() < 10 or step == 0:
        raise MeasureError("too few samples around the step to take the capacitance from")
    charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])
    return float((np.mean(charge[after]) - np.mean(charge[before])) / step)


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

def static_point(corner, band, bias_code, name, vtune=None, above_hold=None, stop=STATIC_STOP):
    """Frequency and swing of the loaded tank with vtune and the codes at DC, read once the amplitude has settled.

    Give vtune in volts, or above_hold to set it that far from vt_hold at the operating point. The operating
    point settles the varactor bodies and vt_hold before the first cycle, so the point has no sweep direction.
    """
    if (vtune is None) == (above_hold is None):
        raise ValueError("give exactly one of vtune and above_hold")
    vdd = corner["vdd"]
    body = [
        *loaded_tank(vdd),
        "",
        "* codes through 1 kohm",
        *code_sources("b", BIAS_BITS, [(0.0, bias_code)], vdd),
        *code_sources("band", 4, [(0.0, band)], vdd),
        "",
        "* vtune at DC through 300 ohm",
        f"vvt vt_src 0 {0.8 if vtune is None else vtune:.5f}",
        "rvt vt_src vtune 300",
    ]
    before = []
    if above_hold is not None:
        before = ["op", "let held = v(vt_hold)", f"let wanted = held + {above_hold:.5f}", "alter vvt dc = $&wanted"]
    saves = ["v(s1)", "v(s2)", "v(vtune)", "v(vt_hold)"]
    text = deck(corner, f"static point, band {band}", body, saves, stop, name, before)
    wave = simulate(corner, name, text, ["s1", "s2", "vtune", "vt_hold"])
    found = static_figures(wave)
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

def tuning_run(corner, bias_code, bands, name):
    """One run that ramps vtune up and down across each band in turn."""
    vdd = corner["vdd"]
    low, high = VTUNE_LOW - RAMP_OVERRUN, VTUNE_HIGH + RAMP_OVERRUN
    steps, ramp = [], [(0.0, low)]
    moment = START
    level = low
    segments = []
    for band in bands:
        steps.append((moment - BAND_SETTLE if band != bands[0] else 0.0, band))
        other = high if level == low else low
        ramp += [(moment, level), (moment + RAMP, other)]
        segments.append((band, moment, moment + RAMP))
        level = other
        moment += RAMP + BAND_SETTLE
    stop = moment - BAND_SETTLE
    points = " ".join(f"{when:.4e} {value:g}" for when, value in ramp)
    body = [
        *loaded_tank(vdd),
        "",
        "* codes through 1 kohm",
        *code_sources("b", BIAS_BITS, [(0.0, bias_code)], vdd),
        *code_sources("band", 4, steps, vdd),
        "",
        "* vtune ramps through 300 ohm",
        f"vvt vt_src 0 pwl({points})",
        "rvt vt_src vtune 300",
        f".ic v(vtune)={low}",
    ]
    saves = ["v(s1)", "v(s2)", "v(vtune)", "i(vsense)", "v(vt_hold)"]
    text = deck(corner, f"tuning of bands {bands[0]} to {bands[-1]}", body, saves, stop, name)
    wave = simulate(corner, name, text, ["s1", "s2", "vtune", "ivtune", "vt_hold"])
    differential = wave["s1"] - wave["s2"]
    curves = {}
    for band, start, end in segments:
        curves[band] = curve_from_ramp(wave["time"], differential, wave["vtune"], start, end, TARGETS)
    return curves, wave, segments


def capacitance_run(corner, bias_code, vt_hold):
    """Charge that a 50 mV step of vtune at vt_hold draws into the bank, band 8, over the settling of the body nodes."""
    vdd = corner["vdd"]
    body = [
        *loaded_tank(vdd),
        "",
        "* codes through 1 kohm",
        *code_sources("b", BIAS_BITS, [(0.0, bias_code)], vdd),
        *code_sources("band", 4, [(0.0, TRIM_BAND)], vdd),
        "",
        "* vtune from vt_hold through 1 kohm, then a step",
        f"vstep vt_step 0 pwl(0 {vt_hold:.5f} {STEP_AT:.4e} {vt_hold:.5f} {STEP_AT + 100e-12:.4e} {vt_hold + STEP_SIZE:.5f})",
        "rstep vt_step vtune 1k",
        f".ic v(vtune)={vt_hold:.5f}",
    ]
    name = "capacitance"
    saves = ["v(vtune)", "i(vsense)"]
    text = deck(corner, "varactor load on vtune", body, saves, STEP_STOP, name)
    wave = simulate(corner, name, text, ["vtune", "ivtune"])
    return step_capacitance(wave["time"], wave["ivtune"], STEP_SIZE, STEP_AT, STEP_STOP)


def tuning(corner, bias_code):
    """Every band over vtune 0.4 to 1.4 V on the loaded tank, with its coverage, overlap, fine range and gain."""
    groups = [list(range(BAND_COUNT))[index::TUNING_RUNS] for index in range(TUNING_RUNS)]
    with ThreadPoolExecutor(workers(TUNING_RUNS)) as pool:
        runs = [pool.submit(tuning_run, corner, bias_code, group, f"tuning{index}") for index, group in enumerate(groups)]
        results = [run.result() for run in runs]
    curves = {}
    for found, _, _ in results:
        curves.update(found)
    curves = dict(sorted(curves.items()))

    # vt_hold as the bias block gives it with the tank running
    wave = next(wave for found, wave, _ in results if TRIM_BAND in found)
    vt_hold = float(np.median(wave["vt_hold"][wave["time"] > START]))
    capacitance = capacitance_run(corner, bias_code, vt_hold)

    low, high = coverage(curves)
    below, above = fine_range(curves, vt_hold)
    slowest, fastest = gain_window(curves, vt_hold)
    lock_band = min(curves, key=lambda band: abs(frequency_at(curves[band], vt_hold) - TARGET_HZ))
    lock_slowest, lock_fastest = gain_window({lock_band: curves[lock_band]}, vt_hold)
    lock_below, lock_above = fine_range({lock_band: curves[lock_band]}, vt_hold)
    return {
        "f_low_ghz": low / 1e9,
        "f_high_ghz": high / 1e9,
        "band_overlap_mhz": band_overlap(curves) / 1e6,
        "vt_hold_v": vt_hold,
        "curves": curves,
        "fine_below_mhz": below / 1e6,
        "fine_above_mhz": above / 1e6,
        "c_vtune_f": capacitance,
        "kvco_min_mhz_per_v": slowest / 1e6,
        "kvco_max_mhz_per_v": fastest / 1e6,
        "lock_band": lock_band,
        "kvco_lock_min_mhz_per_v": lock_slowest / 1e6,
        "kvco_lock_max_mhz_per_v": lock_fastest / 1e6,
        "fine_lock_below_mhz": lock_below / 1e6,
        "fine_lock_above_mhz": lock_above / 1e6,
    }
