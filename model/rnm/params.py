"""Reuna model parameter files"""

import math
from pathlib import Path

BANDS = 16
BIAS_CODES = 32
PUMP_CODES = 4
MAX_TUNING_POINTS = 64
SCALARS = ["vdd", "temp_c", "amp_threshold_v", "vt_hold_v", "vt_low_v", "vt_high_v", "pfd_window_s",
           "supply_drift_hz_per_v", "temp_drift_hz_per_c", "osc_start_s", "bias_settle_s"]
FILTER = ["r_ohm", "c1_f", "c2_f", "c_vtune_f"]
REQUIRED = SCALARS + ["corner", "tuning", "amplitude", "icp", "filter"]

# The reset path delay of the detector at tt (design review, finding R6), used where a fit gives none.
PFD_RESET_S = 0.57e-9

# Keys a fits dict may leave out, with the value written in their place. A temperature change moves the
# varactor's C-V step along vtune, and vt_hold follows it; with both at zero the drift is a plain frequency shift.
# pfd_offset_s is fb minus ref at the detector pins where the net charge a cycle is zero.
OPTIONAL = {"pfd_reset_s": PFD_RESET_S, "pfd_offset_s": 0.0, "temp_vtune_shift_v_per_c": 0.0,
            "vt_hold_drift_v_per_c": 0.0}


class ParamsError(Exception):
    """A fits dict or a parameter file that the model cannot take."""


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParamsError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ParamsError(f"{what} is not finite: {value!r}")
    return number


def _lines(fits):
    """Every 'name value' line of a fits dict, checked."""
    missing = [key for key in REQUIRED if key not in fits]
    if missing:
        raise ParamsError(f"fits lack {', '.join(missing)}")
    corner = str(fits["corner"])
    if not corner or any(character.isspace() for character in corner):
        raise ParamsError(f"corner must be one word: {corner!r}")
    lines = [("corner", corner)]
    lines += [(key, _number(fits[key], key)) for key in SCALARS]
    lines += [(key, _number(fits.get(key, default), key)) for key, default in OPTIONAL.items()]

    # tuning curves, rising in vtune
    tuning = fits["tuning"]
    for band in range(BANDS):
        if band not in tuning:
            raise ParamsError(f"tuning lacks band {band}")
        points = sorted((_number(vtune, f"band {band} vtune"), _number(hertz, f"band {band} frequency"))
                        for vtune, hertz in tuning[band])
        if not 2 <= len(points) <= MAX_TUNING_POINTS:
            raise ParamsError(f"band {band} has {len(points)} tuning points, 2 to {MAX_TUNING_POINTS} allowed")
        if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
            raise ParamsError(f"band {band} repeats a vtune")
        lines.append((f"tuning_band{band}_points", len(points)))
        for index, (vtune, hertz) in enumerate(points):
            lines.append((f"tuning_band{band}_vtune{index}_v", vtune))
            lines.append((f"tuning_band{band}_freq{index}_hz", hertz))
    extra = sorted(set(tuning) - set(range(BANDS)), key=str)
    if extra:
        raise ParamsError(f"tuning holds unknown bands {extra}")

    # amplitude against bias code
    amplitude = fits["amplitude"]
    codes = sorted(amplitude)
    if not codes:
        raise ParamsError("amplitude holds no bias code")
    if any(_number(code, "bias code") != int(code) or not 0 <= code < BIAS_CODES for code in codes):
        raise ParamsError(f"amplitude codes must be whole numbers 0 to {BIAS_CODES - 1}: {codes}")
    lines.append(("amplitude_points", len(codes)))
    for index, code in enumerate(codes):
        lines.append((f"amplitude{index}_code", int(code)))
        volts = _number(amplitude[code], f"amplitude at code {code}")
        if volts < 0:
            raise ParamsError(f"amplitude at code {code} is negative: {volts}")
        lines.append((f"amplitude{index}_v", volts))

    # pump currents per code
    for code in range(PUMP_CODES):
        if code not in fits["icp"]:
            raise ParamsError(f"icp lacks code {code}")
        up, down = fits["icp"][code]
        lines.append((f"icp{code}_up_a", _number(up, f"icp {code} up")))
        lines.append((f"icp{code}_down_a", _number(down, f"icp {code} down")))

    # filter, every part positive but the added load
    for key in FILTER:
        if key not in fits["filter"]:
            raise ParamsError(f"filter lacks {key}")
        value = _number(fits["filter"][key], f"filter {key}")
        if value < 0 or value == 0 and key != "c_vtune_f":
            raise ParamsError(f"filter {key} must be positive: {value}")
        lines.append((f"filter_{key}", value))
    return lines


def write_params(path, fits, origin="bench/blocks.py"):
    """Write the model's parameter file of one corner from a fits dict; origin names the runs it came from."""
    lines = _lines(fits)
    text = [f"# Reuna model parameters at {fits['corner']}, written by write_params from {origin}"]
    for name, value in lines:
        text.append(f"{name} {value!r}" if isinstance(value, float) else f"{name} {value}")
    Path(path).write_text("\n".join(text) + "\n")


def read_params(path):
    """The fits dict of a parameter file, refused where a line or a name is missing, repeated or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: no such parameter file")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ParamsError(f"{path}:{number}: expected 'name value', got '{line.strip()[:60]}'")
        name, value = words
        if name in table:
            raise ParamsError(f"{path}:{number}: {name} given twice")
        table[name] = value if name == "corner" else _number(value, f"{path}:{number}: {name}")

    def take(name):
        if name not in table:
            raise ParamsError(f"{path}: no parameter {name}")
        return table.pop(name)

    def count(name):
        value = take(name)
        if value != int(value):
            raise ParamsError(f"{path}: {name} is not a whole number")
        return int(value)

    fits = {"corner": take("corner")}
    for key in SCALARS:
        fits[key] = take(key)
    for key in OPTIONAL:
        fits[key] = take(key)
    fits["tuning"] = {}
    for band in range(BANDS):
        points = count(f"tuning_band{band}_points")
        fits["tuning"][band] = [(take(f"tuning_band{band}_vtune{index}_v"), take(f"tuning_band{band}_freq{index}_hz"))
                                for index in range(points)]
    fits["amplitude"] = {}
    for index in range(count("amplitude_points")):
        fits["amplitude"][count(f"amplitude{index}_code")] = take(f"amplitude{index}_v")
    fits["icp"] = {code: (take(f"icp{code}_up_a"), take(f"icp{code}_down_a")) for code in range(PUMP_CODES)}
    fits["filter"] = {key: take(f"filter_{key}") for key in FILTER}
    if table:
        raise ParamsError(f"{path}: unknown parameters {', '.join(sorted(table))}")

    # the same checks as on writing
    _lines(fits)
    return fits
