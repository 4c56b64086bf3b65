"""Model fits from block measurements"""

BANDS = 16


def bias_fits(trim):
    """Amplitude against bias code, and the detector threshold between the last failing and first passing code.

    The trim keeps one code of margin above the lowest passing code, and every code it tried below that one failed.
    """
    codes = trim["codes"]
    lowest = trim["code"] - 1 if trim["code"] - 1 in codes else trim["code"]
    failing = [code for code in codes if code < lowest]
    threshold = codes[lowest] if not failing else (codes[lowest] + codes[max(failing)]) / 2
    return dict(codes), threshold


def common(corner, trim, pump, vt_hold, c_vtune):
    """The scalars, amplitude, pump and filter parts that both benches share."""
    amplitude, threshold = bias_fits(trim)
    return {
        "corner": corner["corner"],
        "vdd": corner["vdd"],
        "temp_c": corner["temp"],
        "amplitude": amplitude,
        "amp_threshold_v": threshold,
        "vt_hold_v": vt_hold,
        "icp": pump["icp"],
        "filter": {**pump["filter"], "c_vtune_f": c_vtune + pump["c_vtune_f"]},
        "vt_low_v": pump["vt_low_v"],
        "vt_high_v": pump["vt_high_v"],
        "pfd_window_s": pump["pfd_window_s"],
        "pfd_reset_s": pump["overlap_s"],
    }


def block_fits(corner, trim, tuning, loads, pump, drift, start, scalar_band=8):
    """Every fitted parameter of one corner from bench blocks' own runs.

    loads holds each band's varactor load on vtune; the scalar load of the real-number models is the one of
    the trim band, and each band's whole load adds the pump's part as the scalar does.
    """
    if sorted(loads) != list(range(BANDS)):
        raise ValueError(f"varactor loads of bands {sorted(loads)}, every one of {BANDS} needed")
    for band, farads in loads.items():
        if not 0 < farads < 1e-12:
            raise ValueError(f"varactor load of band {band} is {farads} F")
    fits = common(corner, trim, pump, tuning["vt_hold_v"], loads[scalar_band])
    fits["c_vtune_by_band"] = {band: farads + pump["c_vtune_f"] for band, farads in sorted(loads.items())}
    fits["tuning"] = tuning["curves"]
    fits.update(drift)
    fits.update(start)
    return fits


def loop_fits(corner, trim, start, pump, varactor, startup):
    """The fits that the loop's step needs: the preset band alone is measured, so every band slot holds its curve.

    The step response runs at the preset band in manual mode and never leaves it, and the drift terms are zero
    because the step is taken at the corner's own supply and temperature.
    """
    fits = common(corner, trim, pump, start["vt_hold"], varactor)
    fits["tuning"] = {band: list(start["curve"]) for band in range(BANDS)}
    fits["supply_drift_hz_per_v"] = 0.0
    fits["temp_drift_hz_per_c"] = 0.0
    fits.update(startup)
    return fits
