#!/usr/bin/env python3
"""Reuna block and loop bench"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "model"), str(ROOT / "model" / "rnm")]

import pll_measure as measure  # noqa: E402
from spice_run import cpu_minutes, run_deck, workers  # noqa: E402

TARGET_HZ = 5.0e9
DIVIDE = 32
REFERENCE_HZ = 156.25e6
PERIOD = 1 / REFERENCE_HZ
PHASE_STEP = 300e-12
# the filter zero's 240 ns tail leaves the error drifting by 12 ps over the last 32 cycles at 0.8 us
LOOP_STOP = 1.2e-6
TIME_STEP = 4e-12
SETTLING_STEP = 10e-12
SETTLE = 10e-9
EDGE_RUN_STOP = 40e-9
FIRST_EDGE_AFTER = 15e-9
TRANSISTOR_CYCLES = 10
LAST_CYCLES = 32
BAND_START = 8
BAND_STEP = 0.012
NEAR_SPAN = 0.05
# pump code of every band, as reuna_ctrl sets it outside manual mode
PUMP_CODE = 1
LOCK_LIMIT = 50e-12
DRIFT_LIMIT = LOCK_LIMIT / 10
LOAD_SPAN = 0.1
LOAD_STEP_START = 0.1e-9
LOAD_STEP_STOP = 0.3e-9
LOAD_STOP = 12e-9
LOAD_TIME_STEP = 4e-12
# the varactor bodies settle behind 40 kohm with time constants of 3 to 8 ns, so the charge's end value is fitted
LOAD_FIT_FROM = 6e-9
LOAD_LIMIT = 2e-12
COLD_START_RUN_US = 40


def environment():
    """The corner that the sign-off tool hands over, refused where any part is missing."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"blocks.py: {', '.join(missing)} not set; run it through signoff")
    for name in names[:2]:
        if not Path(os.environ[name]).is_file():
            sys.exit(f"blocks.py: {name} names no file: {os.environ[name]}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "corner": os.environ.get("SIGNOFF_CORNER", "?"),
    }


def code_lines(corner, band):
    """Every code pin tied to a rail through 1 kohm."""
    codes = [(f"band{bit}", (band >> bit) & 1) for bit in range(4)]
    codes += [(f"b{bit}", (corner["bias"] >> bit) & 1) for bit in range(5)]
    codes += [(f"icp{bit}", (PUMP_CODE >> bit) & 1) for bit in range(2)]
    codes += [("cal", 0), ("en", 1)]
    return [f"r{pin} {pin} {'vcode' if bit else '0'} 1k" for pin, bit in codes]


def sources(corner, reference_delay, hold_until):
    vdd = corner["vdd"]
    return [
        "* supplies",
        f"vdd vdd 0 {vdd:g}",
        f"vcode vcode 0 {vdd:g}",
        "",
        "* reference through 50 ohm",
        f"vref ref_src 0 pulse(0 {vdd:g} {reference_delay:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})",
        "rref ref_src ref_in 50",
        "",
        "* pump held until the loop closes",
        f"vhold hold_src 0 pwl(0 {vdd:g} {hold_until:.6e} {vdd:g} {hold_until + 100e-12:.6e} 0)",
        "rhold hold_src hold 1k",
    ]


def control(name, stop, step, saves):
    return [
        "",
        ".control",
        "set num_threads=1",
        "* a tighter truncation bound: some reference edges stalled the time step at 5e-24 s without it",
        "* 1 Gohm on every node: under the sign-off tool's ngbehavior=hsa the operating point with vtune preset",
        "* failed every stepping method at ff_cold and ran on for over ten minutes",
        "option trtol=1 rshunt=1e9",
        f"save {' '.join(saves)}",
        f"tran {step:.0e} {stop:.6e} 0 {step:.0e}",
        f"wrdata {name}.txt {' '.join(saves)}",
        "rusage time",
        "quit",
        ".endc",
        ".end",
    ]


def top_deck(corner, name, band, vtune, stop, hold_until, reference_delay, saves):
    """One transient of the whole analog top on transistors, with every code preset and vtune started at a value."""
    lines = [
        f"Reuna {name} at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT}/spice/div16.sp",
        f".include {ROOT}/spice/reuna.sp",
        f".include {ROOT}/bench/ser_load.sp",
        f".temp {corner['temp']:g}",
        "",
        *sources(corner, reference_delay, hold_until),
        f"vser vdd_ser 0 {corner['vdd']:g}",
        "",
        "* codes through 1 kohm",
        *code_lines(corner, band),
        "",
        "* analog top and the serializer clock input",
        "xdut ref_in clk_p clk_n clk_logic fb amp_ok in_window vt_low vt_high",
        "+ band0 band1 band2 band3 b0 b1 b2 b3 b4 icp0 icp1 cal hold en vdd 0 reuna",
        "xload clk_p clk_n vdd_ser 0 ser_load",
        "",
        "* preset vtune and a start-up kick on the primary",
        f".ic v(xdut.vtune)={vtune:.5f} v(xdut.xlpf.zero)={vtune:.5f} v(xdut.da)=0.26 v(xdut.db)=0.24",
    ]
    return "\n".join(lines + control(name, stop, TIME_STEP, saves)) + "\n"


def settling_deck(corner, band, fit, vtune, first_feedback, reference_delay, hold_until, varactor):
    """The loop with the oscillator and dividers as a fitted phase model, every other loop block on transistors."""
    vdd = corner["vdd"]
    quadratic, linear, constant = fit
    frequency = f"({quadratic:.6e}*v(vtune)*v(vtune)+{linear:.6e}*v(vtune)+{constant:.6e})"
    side = (varactor / 2e-15) ** 0.5
    lines = [
        f"Reuna settling run at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        "",
        *sources(corner, reference_delay, hold_until),
        "",
        "* codes through 1 kohm",
        *[line for line in code_lines(corner, band) if line.split()[1] in ("icp0", "icp1", "cal", "en")],
        "",
        "* bias, detector, pump and filter on transistors",
        "xbias en ib_osc ib_amp ib_div ib_buf iref_cp vt_hold vdd 0 bias",
        "xpfd ref_in fb up upb dn dnb in_window vdd 0 pfd",
        "xcp up upb dn dnb hold icp0 icp1 iref_cp vtune vt_hold vt_low vt_high en vdd 0 cp",
        "xlpf vtune vt_hold cal vdd 0 lpf",
        "",
        "* unused bias outputs into diode loads",
        *[f"xl{pin} {pin} {pin} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"
          for pin in ("ib_osc", "ib_amp", "ib_div", "ib_buf")],
        "",
        f"* varactor gates on vtune, {varactor * 1e15:.1f} fF measured from the bank at this corner",
        f"xvar vtune 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}",
        "",
        "* wire estimates as in the top",
        "cw_fb fb 0 10f",
        "cw_ref ref_in 0 10f",
        "cw_vtune vtune 0 5f",
        "",
        "* oscillator and divider: excess phase in divided cycles, fitted at this corner",
        f"bphase 0 phi i={{({frequency}-{TARGET_HZ:.6e})/{DIVIDE}}}",
        "cphase phi 0 1",
        "rphase phi 0 1e12",
        f"bfb fb_src 0 v={{{vdd / 2:g}*(1+tanh(20*sin(2*pi*({REFERENCE_HZ:.6e}*(time-{first_feedback:.6e})+v(phi)))))}}",
        "rfb fb_src fb 300",
        "",
        f".ic v(vtune)={vtune:.5f} v(xlpf.zero)={vtune:.5f} v(phi)=0",
    ]
    saves = ["v(ref_in)", "v(fb)", "v(vtune)"]
    return "\n".join(lines + control("settling", LOOP_STOP, SETTLING_STEP, saves)) + "\n"


def load_deck(corner, band, vtune, common, amplitude, hertz, vt_hold):
    """Two copies of the bank alone on the same swung tank nodes, their vtune stepped apart after the operating point.

    The swing's onset moves the varactor bodies in both copies alike, so the difference of their gate charges
    holds only the step's. vtrack sits at the point's vt_hold, the tracking DAC's mid-code.
    """
    vdd = corner["vdd"]
    below, above = vtune - LOAD_SPAN / 2, vtune + LOAD_SPAN / 2
    codes = [f"vband{bit} band{bit} 0 {vdd if (band >> bit) & 1 else 0:g}" for bit in range(4)]
    saves = ["i(vbelow)", "i(vabove)"]
    lines = [
        f"Reuna varactor load at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        "",
        "* supplies and codes",
        f"vdd vdd 0 {vdd:g}",
        *codes,
        "",
        "* tank nodes at the measured swing",
        f"vs1 s1 0 sin({common:.4f} {amplitude / 2:.4f} {hertz:.6e} 0 0 0)",
        f"vs2 s2 0 sin({common:.4f} {amplitude / 2:.4f} {hertz:.6e} 0 0 180)",
        "",
        "* vtune steps either side of the point",
        f"vbelow vtune_below 0 pwl(0 {vtune:.4f} {LOAD_STEP_START:.3e} {vtune:.4f} {LOAD_STEP_STOP:.3e} {below:.4f})",
        f"vabove vtune_above 0 pwl(0 {vtune:.4f} {LOAD_STEP_START:.3e} {vtune:.4f} {LOAD_STEP_STOP:.3e} {above:.4f})",
        "",
        "* tracking DAC stand-in at mid-code, each copy through its own 10 kohm",
        f"vtrack track_src 0 {vt_hold:.4f}",
        "rtrack_below track_src vtrack_below 10k",
        "rtrack_above track_src vtrack_above 10k",
        "ctrack_below vtrack_below 0 100p",
        "ctrack_above vtrack_above 0 100p",
        "",
        "xbelow s1 s2 band0 band1 band2 band3 vtune_below vtrack_below vdd 0 bank",
        "xabove s1 s2 band0 band1 band2 band3 vtune_above vtrack_above vdd 0 bank",
    ]
    return "\n".join(lines + control("load", LOAD_STOP, LOAD_TIME_STEP, saves)) + "\n"


def simulate(corner, name, text, names, minutes=15):
    """Run one deck in the corner's folder, with a second attempt after a stall, and read its waveforms."""
    _, elapsed = run_deck(corner["folder"], name, text, minutes, attempts=2)
    columns = measure.read_wrdata(corner["folder"] / f"{name}.txt", names)
    columns["seconds"] = elapsed
    return columns


def edges_run(corner, band, vtune):
    """Feedback edges of the whole top with the pump held and vtune parked, to time the reference."""
    saves = ["v(xdut.s1)", "v(xdut.s2)", "v(fb)"]
    text = top_deck(corner, "edges", band, vtune, EDGE_RUN_STOP, EDGE_RUN_STOP + 1e-9, 0.0, saves)
    wave = simulate(corner, "edges", text, ["s1", "s2", "fb"])
    hertz = measure.frequency(wave["time"], wave["s1"] - wave["s2"], 0.0, SETTLE)
    print(f"  edges: {hertz / 1e9:.4f} GHz on the whole top", flush=True)
    return measure.crossings(wave["time"], wave["fb"], corner["vdd"] / 2)


def point(corner, band, vtune=None, above_hold=None, name=None, known={}):
    """A static point of the loaded tank at the corner's bias code, measured once a run folder."""
    import tank

    if name is None:
        where = f"v{vtune:.3f}" if vtune is not None else f"h{above_hold:+.3f}"
        name = f"point_b{band}_{where}"
    key = (str(corner["folder"]), name)
    if key not in known:
        known[key] = tank.static_point(corner, band, corner["bias"], name, vtune=vtune, above_hold=above_hold)
    return known[key]


def choose_band(corner):
    """Band whose frequency at vt_hold lies nearest the target, stepping from the middle code."""
    found = point(corner, BAND_START, above_hold=0.0)
    vt_hold = found["vt_hold"]
    tried = {BAND_START: found["hertz"]}
    band = BAND_START
    hertz = found["hertz"]
    for _ in range(6):
        # higher codes add capacitance, so the frequency falls as the code rises
        move = round((hertz - TARGET_HZ) / (TARGET_HZ * BAND_STEP))
        following = min(15, max(0, band + move))
        if following in tried:
            break
        band = following
        hertz = point(corner, band, vt_hold)["hertz"]
        tried[band] = hertz
    best = min(tried, key=lambda code: abs(tried[code] - TARGET_HZ))
    return best, vt_hold, tried[best]


def preset(corner):
    """Band and vtune that give the target frequency at this corner, and the band's tuning curve."""
    band, vt_hold, at_hold = choose_band(corner)
    points = [max(0.4, vt_hold - 0.25), vt_hold, min(1.4, vt_hold + 0.25)]
    with ThreadPoolExecutor(workers(2)) as pool:
        below, above = pool.map(lambda vtune: point(corner, band, vtune)["hertz"], (points[0], points[2]))
    found = [below, at_hold, above]
    guess, _ = measure.solve_linear(list(zip(points, found)), TARGET_HZ)
    fit = np.polyfit(points, found, 2)

    # the quadratic's root nearest the straight line's, since the curve bends over 0.5 V
    roots = np.roots(fit - np.array([0, 0, TARGET_HZ]))
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise measure.MeasureError(f"band {band} never reaches {TARGET_HZ / 1e9} GHz on its fitted curve")
    vtune = float(roots[np.argmin(np.abs(roots - guess))])
    slope = float(np.polyval(np.polyder(fit), vtune))
    if not 0.3 < vtune < 1.5:
        raise measure.MeasureError(f"band {band} reaches {TARGET_HZ / 1e9} GHz only at vtune {vtune:.2f} V")

    # pin the curve near the lock point, where the wide quadratic misses the local Kvco by up to a quarter
    near = [max(0.4, vtune - NEAR_SPAN), min(1.4, vtune + NEAR_SPAN)]
    with ThreadPoolExecutor(workers(2)) as pool:
        close = list(pool.map(lambda vtune: point(corner, band, vtune)["hertz"], near))
    local = (close[1] - close[0]) / (near[1] - near[0])
    print(f"  preset: band {band}, vtune {vtune:.4f} V, Kvco {local / 1e6:.1f} MHz/V "
          f"({slope / 1e6:.1f} from the wide fit), vt_hold {vt_hold:.3f} V", flush=True)
    curve = sorted(zip(points, found))
    curve += [(point, hertz) for point, hertz in zip(near, close) if min(abs(point - known) for known in points) > 0.01]
    curve.sort()
    return {"band": band, "vtune": vtune, "slope": local, "vt_hold": vt_hold, "fit": fit, "curve": curve}


def step_load(time, below, above, hertz):
    """Capacitance on vtune from the load deck, with the currents of its two vtune sources as ngspice gives them."""
    time, below, above = (np.asarray(values, float) for values in (time, below, above))
    if time.ndim != 1 or time.shape != below.shape or time.shape != above.shape or time.size < 2:
        raise measure.MeasureError("the load run needs both currents at each time")
    if time[0] > 0 or time[-1] < LOAD_STOP - 1e-12:
        raise measure.MeasureError(f"the load run stops at {time[-1] * 1e9:.2f} ns, before {LOAD_STOP * 1e9:.0f} ns")

    # ngspice gives a source's current as flowing into its positive node, so the gates draw its negative
    # and the step's current, the upper copy's less the lower's, is below - above
    farads = measure.settled_capacitance(time, below - above, LOAD_SPAN, hertz, LOAD_FIT_FROM)
    if not 0 < farads < LOAD_LIMIT:
        raise measure.MeasureError(f"vtune load of {farads * 1e15:.0f} fF is out of range")
    return farads


def load_capacitance(corner, band, vtune, state):
    """Capacitance that the bank's varactor gates put on vtune, the bank swung as a static point prints."""
    text = load_deck(corner, band, vtune, state["common"], state["amplitude"], state["hertz"], state["vt_hold"])
    wave = simulate(corner, "load", text, ["below", "above"])
    farads = step_load(wave["time"], wave["below"], wave["above"], state["hertz"])
    print(f"  varactor load: {farads * 1e15:.1f} fF on vtune at {vtune:.3f} V, band {band}", flush=True)
    return farads


def varactor_load(corner, start):
    """Capacitance that the bank's varactor gates put on vtune at the lock point, swung as in oscillation."""
    state = point(corner, start["band"], start["vtune"], name="lock_point")
    return load_capacitance(corner, start["band"], start["vtune"], state), state


def align(corner, start):
    """Reference timing that leads the open-loop feedback edges by the phase step."""
    edges = edges_run(corner, start["band"], start["vtune"])
    edges = edges[edges > FIRST_EDGE_AFTER]
    if edges.size < 1:
        raise measure.MeasureError("the feedback divider gave no edge with the loop open")
    first_reference = edges[0] - PHASE_STEP
    return first_reference, first_reference % PERIOD, first_reference - PERIOD / 2


def transistor_run(corner, start, cycles, name):
    """The whole loop on transistors from the preset, for a number of reference cycles after the step."""
    first_reference, delay, release = align(corner, start)
    stop = first_reference + (cycles + 0.5) * PERIOD
    saves = ["v(ref_in)", "v(fb)", "v(xdut.vtune)", "i(vdd)", "v(xdut.s1)", "v(xdut.s2)", "v(amp_ok)"]
    text = top_deck(corner, name, start["band"], start["vtune"], stop, release, delay, saves)
    wave = simulate(corner, name, text, ["ref", "fb", "vtune", "idd", "s1", "s2", "amp_ok"],
                    20 if cycles <= TRANSISTOR_CYCLES else 180)
    reference, errors = measure.lock_errors(wave, corner["vdd"] / 2, first_reference - 1e-12)
    return wave, reference, errors


def vtune_at(wave, moments):
    return np.interp(moments, wave["time"], wave["vtune"])


def vtune_before(wave, moment, period=PERIOD):
    """Mean vtune over the reference cycle that ends at moment.

    The pump's pulses and the varactors' gate charge swing vtune by about 30 mV within a cycle, so a
    single sample at an edge cannot give the sign of a correction of a few mV.
    """
    time = np.asarray(wave["time"], float)
    inside = (time >= moment - period) & (time < moment)
    if inside.sum() < 10:
        raise measure.MeasureError(f"under ten vtune samples in the cycle before {moment * 1e9:.2f} ns")
    return float(np.mean(np.asarray(wave["vtune"], float)[inside]))


def held_high(amp_ok, vdd):
    """amp_ok rose and never fell again; the detector starts low until its first clocked decision."""
    high = np.asarray(amp_ok) > vdd / 2
    if not high.any():
        return False
    return bool(high[int(np.argmax(high)):].all())


def trimmed(corner):
    """Bias code that the controller's trim finds at this corner, measured on the loaded tank."""
    import tank

    found = tank.trim(corner)
    if not found["amp_ok"]:
        raise measure.MeasureError(f"amp_ok is low at the trimmed bias code {found['code']}")
    corner["bias"] = found["code"]
    how = "two-run bracket" if found["bracketed"] else "full search"
    print(f"  trim: bias code {found['code']}, lowest passing code {found['lowest']} at {found['amplitude_v']:.3f} V "
          f"({how})", flush=True)
    return found


def check_lock(errors, figures):
    """The worst error over the last cycles, refused where the error still drifts."""
    worst = measure.worst_of_last(errors, LAST_CYCLES)
    drift = measure.drift(errors, LAST_CYCLES)
    figures["lock_drift_ps"] = drift * 1e12
    if abs(drift) > DRIFT_LIMIT:
        print_figures(figures)
        raise measure.MeasureError(f"not a lock: the error still drifts by {drift * 1e12:.1f} ps over the last "
                                   f"{LAST_CYCLES} cycles, more than {DRIFT_LIMIT * 1e12:.0f} ps")
    return abs(worst)


def model_comparison(corner, trim, start, varactor, pump, errors):
    """The real-number loop from the same preset and step, against the transistor errors."""
    import fits
    import params
    import rnm

    startup = point(corner, start["band"], start["vtune"], name="lock_point")["startup"]
    path = corner["folder"] / "params.txt"
    params.write_params(path, fits.loop_fits(corner, trim, start, pump, varactor, startup),
                     origin=f"bench loop at {corner['corner']} (schematic; band {start['band']} measured alone)")
    model = rnm.step_response(path, corner["folder"] / "rnm", start["band"], corner["bias"], start["vtune"],
                              PUMP_CODE, PHASE_STEP, errors.size)
    return rnm.model_error_pct(model, errors, PHASE_STEP)


def logic_power():
    import logic_power as logic

    found = logic.logic_power_mw(Path(os.environ["SIGNOFF_DIR"]) / "logic_power")
    return found["total_mw"]


def run_two(corner):
    """The settling run on the fitted oscillator model, and ten reference cycles on transistors alone."""
    import pump_fit

    trim = trimmed(corner)
    start = preset(corner)
    varactor, _ = varactor_load(corner, start)

    # the transistor run beside the settling run and the pump fit, which need only the preset
    first_feedback = 20e-9
    first_reference = first_feedback - PHASE_STEP
    text = settling_deck(corner, start["band"], start["fit"], start["vtune"], first_feedback, first_reference % PERIOD,
                         first_reference - PERIOD / 2, varactor)
    with ThreadPoolExecutor(workers(2)) as pool:
        settling = pool.submit(simulate, corner, "settling", text, ["ref", "fb", "vtune"], 30)
        wave, reference, errors = transistor_run(corner, start, TRANSISTOR_CYCLES, "transistors")
        pump = pump_fit.pump_fit(corner)
        settling = settling.result()

    # ten cycles on transistors: the divider's count and the sign of the correction
    if errors.size < TRANSISTOR_CYCLES:
        raise measure.MeasureError(f"the transistor run paired {errors.size} edges, {TRANSISTOR_CYCLES} needed")
    feedback = reference[:TRANSISTOR_CYCLES] + errors[:TRANSISTOR_CYCLES]
    counts = measure.cycles_between(wave["time"], wave["s1"] - wave["s2"], feedback)
    rise = vtune_before(wave, reference[TRANSISTOR_CYCLES - 1]) - vtune_before(wave, reference[0])
    analog = measure.mean_power(wave["time"], wave["idd"], corner["vdd"], reference[0])
    amp_ok = held_high(wave["amp_ok"], corner["vdd"])

    # settling from the same step on the fitted model
    model_reference, model_errors = measure.lock_errors(settling, corner["vdd"] / 2, first_reference - 1e-12)
    gap = np.max(np.abs(errors[:TRANSISTOR_CYCLES] - model_errors[:TRANSISTOR_CYCLES]))
    write_errors(corner["folder"] / "phase_error.txt", model_reference, model_errors, settling)
    write_errors(corner["folder"] / "phase_error_transistors.txt", reference, errors, wave)

    figures = {
        "bias_code": corner["bias"],
        "band": start["band"],
        "vtune_preset_v": start["vtune"],
        "kvco_mhz_per_v": start["slope"] / 1e6,
        "varactor_load_ff": varactor * 1e15,
        "divide_min": int(counts.min()),
        "divide_max": int(counts.max()),
        "transistor_first_error_ps": errors[0] * 1e12,
        "transistor_last_error_ps": errors[TRANSISTOR_CYCLES - 1] * 1e12,
        "transistor_vtune_rise_mv": rise * 1e3,
        "settling_gap_ps": gap * 1e12,
        "analog_power_mw": analog * 1e3,
        "settling_first_error_ps": model_errors[0] * 1e12,
        "transistor_minutes": wave["seconds"] / 60,
        "settling_minutes": settling["seconds"] / 60,
    }

    # the settling figure stands for the loop only where the transistors count right and correct the right way
    problems = []
    if counts.min() != DIVIDE or counts.max() != DIVIDE:
        problems.append(f"the divider counted {counts.min()} to {counts.max()} oscillator cycles, not {DIVIDE}")
    if not abs(errors[TRANSISTOR_CYCLES - 1]) < abs(errors[0]) or rise <= 0:
        problems.append(f"the transistors did not correct the step (error {errors[0] * 1e12:.0f} to "
                        f"{errors[TRANSISTOR_CYCLES - 1] * 1e12:.0f} ps, vtune {rise * 1e3:+.1f} mV)")
    if not amp_ok:
        problems.append("amp_ok fell during the transistor run, or never rose")
    if problems:
        print_figures(figures)
        raise measure.MeasureError("; ".join(problems))

    worst = check_lock(model_errors, figures)
    figures["model_error_pct"] = model_comparison(corner, trim, start, varactor, pump, errors[:TRANSISTOR_CYCLES])
    figures["logic_power_mw"] = logic_power()
    figures["power_mw"] = figures["analog_power_mw"] + figures["logic_power_mw"]
    figures["phase_error_ps"] = worst * 1e12
    return figures


def run_full(corner):
    """The whole loop on transistors for the full settling time."""
    import pump_fit

    trim = trimmed(corner)
    start = preset(corner)
    varactor, _ = varactor_load(corner, start)
    cycles = int((LOOP_STOP - EDGE_RUN_STOP) / PERIOD)
    wave, reference, errors = transistor_run(corner, start, cycles, "loop")
    write_errors(corner["folder"] / "phase_error.txt", reference, errors, wave)
    figures = {
        "bias_code": corner["bias"],
        "band": start["band"],
        "vtune_preset_v": start["vtune"],
        "kvco_mhz_per_v": start["slope"] / 1e6,
        "varactor_load_ff": varactor * 1e15,
        "first_error_ps": errors[0] * 1e12,
        "analog_power_mw": measure.mean_power(wave["time"], wave["idd"], corner["vdd"], reference[-LAST_CYCLES]) * 1e3,
        "loop_minutes": wave["seconds"] / 60,
    }
    if not held_high(wave["amp_ok"], corner["vdd"]):
        print_figures(figures)
        raise measure.MeasureError("amp_ok fell during the loop run, or never rose")
    worst = check_lock(errors, figures)
    figures["model_error_pct"] = model_comparison(corner, trim, start, varactor, pump_fit.pump_fit(corner), errors)
    figures["logic_power_mw"] = logic_power()
    figures["power_mw"] = figures["analog_power_mw"] + figures["logic_power_mw"]
    figures["phase_error_ps"] = worst * 1e12
    return figures


def drift_probes(corner, nominal, jobs):
    """Band 8's frequency at both supply ends and 40 degrees above the corner, with its codes and vtune frozen.

    nominal is band 8's tuning point at vt_hold, and each probe is a tuning point at the same vtune.
    """
    import tank

    low, high = dict(corner, vdd=1.71), dict(corner, vdd=1.89)
    warm = dict(corner, temp=corner["temp"] + 40)
    cases = ((low, "drift_1v71"), (high, "drift_1v89"), (warm, "drift_warm"))

    # a supply end that is the corner's own is the nominal point itself
    def probe(case):
        if (case[0]["vdd"], case[0]["temp"]) == (corner["vdd"], corner["temp"]):
            return nominal["hertz"]
        return tank.tuning_point(case[0], BAND_START, corner["bias"], case[1], nominal["vtune"])["hertz"]

    with ThreadPoolExecutor(jobs) as pool:
        low_hz, high_hz, warm_hz = pool.map(probe, cases)
    return {
        "supply_drift_hz_per_v": (high_hz - low_hz) / (1.89 - 1.71),
        "temp_drift_hz_per_c": (warm_hz - nominal["hertz"]) / 40,
    }, nominal["startup"]


def run_blocks(corner):
    """Every block measured at the corner, then the loop model, the noise budget and the cold start."""
    import fits
    import loop as loop_model
    import noise
    import params
    import pump_fit
    import rnm
    import tank

    trim = trimmed(corner)
    before = cpu_minutes()
    tuning = tank.tuning(corner, corner["bias"])
    after_tuning = cpu_minutes()
    tracking = tank.tracking(corner, corner["bias"], tuning)
    track_minutes = cpu_minutes() - after_tuning
    loads = band_loads(corner, tuning["states"])
    with ThreadPoolExecutor(workers(2)) as pool:
        pumping = pool.submit(pump_fit.pump_fit, corner)
        drift, startup_fit = drift_probes(corner, tuning["states"][BAND_START], max(1, workers(3) - 1))
        pump = pumping.result()

    # the peak at the far end of the drift, below whose vt_high the points need not start
    before_far = cpu_minutes()
    far = tank.far_peak(corner, corner["bias"], tuning, pump["vt_high_v"])
    far_minutes = cpu_minutes() - before_far
    tuning_minutes = after_tuning - before + track_minutes + far_minutes
    write_tuning(corner["folder"] / "tuning.txt", tuning["curves"],
                 {"vt_hold_v": tuning["vt_hold_v"], "vt_low_v": pump["vt_low_v"], "vt_high_v": pump["vt_high_v"]})
    figures = {
        "bias_code": corner["bias"],
        "f_low_ghz": tuning["f_low_ghz"],
        "f_high_ghz": tuning["f_high_ghz"],
        "band_overlap_mhz": tuning["band_overlap_mhz"],
        "band_step_min_mhz": tuning["band_step_min_mhz"],
        "band_step_max_mhz": tuning["band_step_max_mhz"],
        "bank_dnl": tuning["bank_dnl"],
        "bank_dnl_code": tuning["bank_dnl_code"],
        "search_residual_low_mhz": tuning["residual_hz"][0] / 1e6,
        "search_residual_high_mhz": tuning["residual_hz"][1] / 1e6,
        "tuning_confirm_mhz": tuning["tuning_confirm_mhz"],
        "tuning_cpu_minutes": tuning_minutes,
        "track_cpu_minutes": track_minutes,
        "far_peak_cpu_minutes": far_minutes,
        "vt_hold_v": tuning["vt_hold_v"],
        "varactor_load_ff": loads[tank.TRIM_BAND] * 1e15,
        "varactor_load_min_ff": min(loads.values()) * 1e15,
        "varactor_load_max_ff": max(loads.values()) * 1e15,
        "supply_drift_mhz_per_v": drift["supply_drift_hz_per_v"] / 1e6,
        "temp_drift_khz_per_c": drift["temp_drift_hz_per_c"] / 1e3,
    }
    figures.update(tracking)
    figures.update(tank.window_figures(tuning, pump["vt_low_v"], pump["vt_high_v"], far))
    fitted = fits.block_fits(corner, trim, tuning, loads, pump, drift, startup_fit)

    figures["vtune_capacitance_ff"] = (max(fitted["c_vtune_by_band"].values()) + fitted["filter"]["c2_f"]) * 1e15

    # loop rows over every band, on measured secants, at the controller's one pump code
    rows = loop_model.fits_rows(fitted, PUMP_CODE, residual=tuning["residual_hz"])
    loop_model.print_rows(rows, figures=False)
    for name in ("model_bandwidth_min_mhz", "model_bandwidth_max_mhz", "model_phase_margin_deg"):
        figures[name] = rows[name]
    figures["model_bandwidth_mid_min_mhz"] = rows["parts"]["mid"]["bandwidth_min_mhz"]
    figures["model_phase_margin_mid_deg"] = rows["parts"]["mid"]["phase_margin_deg"]
    figures["pump_code"] = PUMP_CODE
    figures["pump_code_centred"] = loop_model.centred_code(rows["codes"])

    # noise budget at the band that the search would keep, on a measured secant of positive gain
    judged = [row for row in rows["table"] if row["point"] == "lock" and row["measured"] and not row["fold"]]
    if not judged:
        raise measure.MeasureError("no band has a measured lock point of positive gain for the noise budget")
    lock = min(judged, key=lambda row: abs(row["vtune_v"] - tuning["vt_hold_v"]))
    state = {"band": lock["band"], "bias_code": corner["bias"], "vtune": lock["vtune_v"], "icp_code": PUMP_CODE}
    jitter = loop_model.jitter(loop_model.loop_at(fitted, lock, PUMP_CODE), noise.noise_inputs(corner, state))
    figures["model_jitter_ps"] = jitter["jitter_ps"]
    for source, value in jitter["by_source"].items():
        figures[f"jitter_{source}_ps"] = value

    # cold start with the controller and the real-number models
    path = corner["folder"] / "params.txt"
    source = "extracted bank" if "extracted by Magic" in Path(corner["netlist"]).read_text() else "schematic"
    params.write_params(path, fitted, origin=f"bench/blocks.py, bench blocks at {corner['corner']} ({source})")
    start = rnm.cold_start(path, corner["folder"] / "rnm")

    # a flag raised while the model's phase error exceeds 50 ps counts as no lock within the whole run
    figures["model_cold_start_us"] = start["cold_start_us"] if start["locked"] else COLD_START_RUN_US
    figures["cold_start_flag_us"] = start["cold_start_us"]
    figures["cold_start_error_ps"] = start["lock_phase_error_ps"]
    figures["cold_start_band"] = start["band"]
    figures["cold_start_bias"] = start["bias"]
    return figures


def band_loads(corner, states):
    """Varactor load on vtune in every band, the bank swung as the band's vt_hold point swings.

    Each band's load deck runs in a folder of its own, since every load deck writes under one name.
    """
    bands = sorted(states)
    folder = Path(corner["folder"])
    with ThreadPoolExecutor(workers(len(bands))) as pool:
        loads = pool.map(lambda band: load_capacitance(dict(corner, folder=folder / f"load_b{band}"), band,
                                                       states[band]["vtune"], states[band]), bands)
        return dict(zip(bands, loads))


def write_tuning(path, curves, marks=None):
    """Every band's frequency against vtune, for the tuning plot, after "# name value" lines for vt_hold and the window."""
    lines = [f"# {name} {value:.4f}" for name, value in (marks or {}).items()]
    lines.append("# band vtune_v frequency_hz")
    for band, points in sorted(curves.items()):
        lines += [f"{band} {vtune:.4f} {hertz:.6e}" for vtune, hertz in points]
    path.write_text("\n".join(lines) + "\n")


def write_errors(path, reference, errors, wave):
    """Edge errors and vtune against time, for the lock plot."""
    lines = ["# time_s error_s vtune_v"]
    for when, error in zip(reference, errors):
        lines.append(f"{when:.6e} {error:.6e} {vtune_at(wave, when):.5f}")
    path.write_text("\n".join(lines) + "\n")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def failure_types():
    """Every error type that the bench's measurements and models raise for a run that cannot give its figure."""
    import noise
    import params
    import rnm

    return (measure.MeasureError, rnm.RnmError, params.ParamsError, noise.BenchError, ValueError)


def main():
    runs = {"blocks": run_blocks, "loop": run_two, "loop-full": run_full}
    if len(sys.argv) != 2 or sys.argv[1] not in runs:
        sys.exit(f"usage: blocks.py {'|'.join(runs)}")
    corner = environment()
    print(f"{sys.argv[1]} bench at {corner['corner']}, {corner['vdd']} V", flush=True)
    started = time.time()
    failures = failure_types()
    try:
        figures = runs[sys.argv[1]](corner)
    except failures as error:
        sys.exit(f"blocks.py: {error}")
    figures["bench_minutes"] = (time.time() - started) / 60
    figures["cpu_minutes"] = cpu_minutes()
    print_figures(figures)


if __name__ == "__main__":
    main()
