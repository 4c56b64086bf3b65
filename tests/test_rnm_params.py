"""Model parameter file tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model" / "rnm"))
import params  # noqa: E402


def sample_fits():
    """A complete fits dict with distinct values everywhere."""
    tuning = {band: [(0.4, 5.4e9 - band * 60e6), (0.9, 5.5e9 - band * 60e6 + 1.5e6), (1.4, 5.55e9 - band * 60e6)]
              for band in range(16)}
    return {
        "corner": "tt",
        "vdd": 1.8,
        "temp_c": 27.0,
        "tuning": tuning,
        "amplitude": {0: 0.37, 16: 0.8, 31: 1.18},
        "amp_threshold_v": 0.8,
        "vt_hold_v": 0.793,
        "icp": {0: (101e-6, 99e-6), 1: (150e-6, 151e-6), 2: (196e-6, 197e-6), 3: (250e-6, 248e-6)},
        "filter": {"r_ohm": 16e3, "c1_f": 15e-12, "c2_f": 0.25e-12, "c_vtune_f": 0.2e-12},
        "vt_low_v": 0.4,
        "vt_high_v": 1.4,
        "pfd_window_s": 0.5e-9,
        "supply_drift_hz_per_v": -1.42e8,
        "temp_drift_hz_per_c": -2.5e5,
        "osc_start_s": 1.77e-9,
        "bias_settle_s": 168e-9,
        "pfd_reset_s": 0.6e-9,
        "pfd_offset_s": 12e-12,
        "temp_vtune_shift_v_per_c": 1.5e-3,
        "vt_hold_drift_v_per_c": 1.56e-3,
    }


def test_round_trip(tmp_path):
    print("writing and reading back a complete fits dict")
    fits = sample_fits()
    path = tmp_path / "tt.txt"
    params.write_params(path, fits, "a unit test")
    assert path.read_text().splitlines()[0].startswith("# Reuna model parameters at tt, written by write_params")
    assert params.read_params(path) == fits


def test_optional_keys_take_their_defaults(tmp_path):
    fits = sample_fits()
    for key in params.OPTIONAL:
        del fits[key]
    params.write_params(tmp_path / "tt.txt", fits)
    read = params.read_params(tmp_path / "tt.txt")
    assert read["pfd_reset_s"] == params.PFD_RESET_S
    assert read["temp_vtune_shift_v_per_c"] == 0.0 and read["vt_hold_drift_v_per_c"] == 0.0
    assert read["pfd_offset_s"] == 0.0


def test_tuning_points_are_sorted(tmp_path):
    fits = sample_fits()
    fits["tuning"][3] = list(reversed(fits["tuning"][3]))
    params.write_params(tmp_path / "tt.txt", fits)
    curve = params.read_params(tmp_path / "tt.txt")["tuning"][3]
    assert [point[0] for point in curve] == [0.4, 0.9, 1.4]


@pytest.mark.parametrize("key", ["vdd", "tuning", "icp", "filter", "bias_settle_s", "corner"])
def test_missing_key_fails(tmp_path, key):
    fits = sample_fits()
    del fits[key]
    with pytest.raises(params.ParamsError):
        params.write_params(tmp_path / "tt.txt", fits)


@pytest.mark.parametrize("change", ["band", "point", "pump", "filter", "repeat", "nan", "amplitude", "zero"])
def test_incomplete_fits_fail(tmp_path, change):
    fits = sample_fits()
    if change == "band":
        del fits["tuning"][15]
    elif change == "point":
        fits["tuning"][2] = fits["tuning"][2][:1]
    elif change == "pump":
        del fits["icp"][3]
    elif change == "filter":
        del fits["filter"]["c_vtune_f"]
    elif change == "repeat":
        fits["tuning"][4] = [(0.4, 5e9), (0.4, 5.1e9)]
    elif change == "amplitude":
        fits["amplitude"][8] = -1.0
    elif change == "zero":
        fits["filter"]["c2_f"] = 0.0
    else:
        fits["vt_hold_v"] = float("nan")
    with pytest.raises(params.ParamsError):
        params.write_params(tmp_path / "tt.txt", fits)


def written(tmp_path):
    path = tmp_path / "tt.txt"
    params.write_params(path, sample_fits())
    return path


def test_missing_name_fails(tmp_path):
    path = written(tmp_path)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("filter_c2_f ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(params.ParamsError, match="filter_c2_f"):
        params.read_params(path)


@pytest.mark.parametrize("line", ["vt_low_v 0.4 V", "vt_low_v", "vt_low_v 0.4x", "vt_low_v four"])
def test_garbled_line_fails(tmp_path, line):
    path = written(tmp_path)
    text = path.read_text().replace("vt_low_v 0.4\n", line + "\n")
    assert text != path.read_text()
    path.write_text(text)
    with pytest.raises(params.ParamsError):
        params.read_params(path)


def test_repeated_or_unknown_name_fails(tmp_path):
    path = written(tmp_path)
    path.write_text(path.read_text() + "vt_low_v 0.4\n")
    with pytest.raises(params.ParamsError, match="twice"):
        params.read_params(path)
    path = written(tmp_path)
    path.write_text(path.read_text() + "vt_middle_v 0.9\n")
    with pytest.raises(params.ParamsError, match="unknown"):
        params.read_params(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParamsError):
        params.read_params(tmp_path / "none.txt")


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_committed_files_read(corner):
    path = Path(__file__).resolve().parents[1] / "model" / "rnm" / "params" / f"{corner}.txt"
    print(f"reading {path.name}")
    fits = params.read_params(path)
    assert fits["corner"] == corner
    assert len(fits["tuning"]) == 16


def test_numpy_codes_are_taken(tmp_path):
    import numpy as np

    fits = sample_fits()
    fits["amplitude"] = {np.int64(code): np.float64(volts) for code, volts in fits["amplitude"].items()}
    fits["tuning"] = {np.int64(band): curve for band, curve in fits["tuning"].items()}
    params.write_params(tmp_path / "tt.txt", fits)
    assert params.read_params(tmp_path / "tt.txt") == sample_fits()
