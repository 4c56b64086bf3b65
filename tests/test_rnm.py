"""Real-number model tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model" / "rnm"))
import params  # noqa: E402
import rnm  # noqa: E402

STEP = 300e-12


def flat_fits(hertz=5.0e9, kvco=0.0):
    """Fits with every band on one straight tuning line through hertz at 0.8 V."""
    line = [(vtune, hertz + kvco * (vtune - 0.8)) for vtune in (0.4, 0.8, 1.4)]
    return {
        "corner": "tt", "vdd": 1.8, "temp_c": 27.0,
        "tuning": {band: line for band in range(16)},
        "amplitude": {0: 0.5, 31: 1.1},
        "amp_threshold_v": 0.8, "vt_hold_v": 0.8,
        "icp": {code: (100e-6, 100e-6) for code in range(4)},
        "filter": {"r_ohm": 16e3, "c1_f": 15e-12, "c2_f": 0.25e-12, "c_vtune_f": 0.2e-12},
        "vt_low_v": 0.4, "vt_high_v": 1.4, "pfd_window_s": 0.5e-9, "pfd_reset_s": 0.5e-9,
        "supply_drift_hz_per_v": 0.0, "temp_drift_hz_per_c": 0.0,
        "osc_start_s": 2e-9, "bias_settle_s": 100e-9,
    }


def written(tmp_path, fits):
    path = tmp_path / "case.txt"
    params.write_params(path, fits, "a unit test")
    return path


# model_error_pct

def test_identical_responses_agree():
    errors = list(np.linspace(STEP, 10e-12, 40))
    assert rnm.model_error_pct(errors, errors, STEP) == 0.0


def test_known_offset_gives_its_share():
    transistors = np.linspace(STEP, 10e-12, 10)
    model = transistors.copy()
    model[4] += 30e-12
    assert rnm.model_error_pct(model, transistors, STEP) == pytest.approx(10.0)
    assert rnm.model_error_pct(transistors, model, STEP) == pytest.approx(10.0)


def test_largest_difference_over_shared_cycles():
    transistors = [STEP, 200e-12, 150e-12]
    model = [STEP - 60e-12, 190e-12, 150e-12, 900e-12, 900e-12]
    assert rnm.model_error_pct(model, transistors, STEP) == pytest.approx(20.0)
    assert rnm.model_error_pct(transistors, model, STEP) == pytest.approx(20.0)


@pytest.mark.parametrize("model, transistors, step", [
    ([], [STEP], STEP),
    ([STEP], [], STEP),
    ([[STEP, STEP]], [STEP, STEP], STEP),
    ([STEP, float("nan")], [STEP, STEP], STEP),
    ([STEP], [STEP], 0.0),
    ([STEP], [STEP], -STEP),
])
def test_bad_inputs_fail(model, transistors, step):
    with pytest.raises(rnm.RnmError):
        rnm.model_error_pct(model, transistors, step)


# edge and error files

def test_garbled_edge_file_fails(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("start 1e-9\nref 1e-9\nfb 1.3e-9\n")
    reference, feedback, start = rnm.read_edges(path)
    assert start == 1e-9 and feedback[0] - reference[0] == pytest.approx(0.3e-9)
    path.write_text("start 1e-9\nref 1e-9\nfb one\n")
    with pytest.raises(rnm.RnmError):
        rnm.read_edges(path)
    path.write_text("ref 1e-9\nfb 1.3e-9\n")
    with pytest.raises(rnm.RnmError):
        rnm.read_edges(path)
    with pytest.raises(rnm.RnmError):
        rnm.read_edges(tmp_path / "none.txt")


def test_error_file(tmp_path):
    path = tmp_path / "phase_error.txt"
    path.write_text("# time_s error_s vtune_v\n1e-8 3e-10 0.77\n1.64e-8 2.8e-10 0.771\n")
    assert rnm.read_errors(path) == [3e-10, 2.8e-10]
    path.write_text("# time_s error_s vtune_v\n1e-8 3e-10\n")
    with pytest.raises(rnm.RnmError):
        rnm.read_errors(path)


# the models in Icarus

@pytest.mark.parametrize("rise", [0.0, 50e-12])
def test_open_loop_step_keeps_its_size(tmp_path, rise):
    print(f"phase step with no oscillator gain, {rise * 1e12:.0f} ps source edges: the error stays put")
    errors = rnm.step_response(written(tmp_path, flat_fits()), tmp_path, 8, 20, 0.8, 0, STEP, 20, rise)
    assert len(errors) == 20
    assert np.allclose(errors, STEP - rise / 2, atol=1e-15)


def test_frequency_offset_moves_each_edge(tmp_path):
    print("phase step at 1e-4 above 5 GHz: each feedback edge comes 0.64 ps earlier")
    errors = rnm.step_response(written(tmp_path, flat_fits(5.0e9 * 1.0001)), tmp_path, 8, 20, 0.8, 0, STEP, 20, 0.0)
    assert np.allclose(np.diff(errors), 32 / 5.0005e9 - 6.4e-9, atol=1e-15)
    assert errors[0] == pytest.approx(STEP, abs=1e-12)


def test_loop_corrects_the_step(tmp_path):
    print("phase step with 250 MHz/V: the loop pulls the feedback edge in")
    errors = rnm.step_response(written(tmp_path, flat_fits(kvco=250e6)), tmp_path, 8, 20, 0.8, 0, STEP, 100, 0.0)
    assert errors[0] == pytest.approx(STEP, abs=1e-12)
    assert 0 < errors[5] < 0.8 * STEP
    assert abs(errors[-1]) < 0.1 * STEP


def run_bench(tmp_path, source, arguments):
    """Compile the models with a small bench and return its exit code and output."""
    bench = tmp_path / "bench.sv"
    bench.write_text(source)
    image = rnm.compile_model(tmp_path, [*rnm.MODEL, bench], "bench")
    result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    return result.returncode, result.stdout + result.stderr


FILTER_BENCH = """
`timescale 1ns/1fs
module bench;
  real current = 0.0;
  logic cal = 0;
  logic clock = 0;
  real supply = 1.8;
  real start_ns, level, slope, decay, tau, vtune;
  int id;
  reuna_rnm_lpf lpf (.current_a(current), .cal(cal), .ref_in(clock), .fb(1'b0), .supply_v(supply), .temperature_c(27.0),
    .segment_start_ns(start_ns), .segment_level_v(level), .segment_slope_v_per_ns(slope),
    .segment_decay_v(decay), .segment_tau_ns(tau), .segment_id(id), .vtune_v(vtune));
  always #1 clock = ~clock;
  initial begin
    #10 current = CURRENT;
    #(WIDTH - 0.5) $display("during %.9f", vtune);
    #0.5 current = 0.0;
    #300 $display("vtune %.9f", vtune);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("current, width", [(100e-6, 1.0), (-100e-6, 2.0)])
def test_filter_holds_the_pumped_charge(tmp_path, current, width):
    print(f"{current * 1e6:.0f} uA for {width} ns into the filter from 0.8 V")
    source = FILTER_BENCH.replace("CURRENT", repr(current)).replace("WIDTH", repr(width))
    code, text = run_bench(tmp_path, source, [f"+params={written(tmp_path, flat_fits())}", "+rnm_vtune=0.8"])
    assert code == 0, text
    vtune = float(text.split("vtune ")[1].split()[0])
    assert vtune - 0.8 == pytest.approx(current * width * 1e-9 / 15.45e-12, rel=1e-4)


def test_filter_stops_at_the_rail(tmp_path):
    print("a long sink current pins vtune at 0 V")
    source = FILTER_BENCH.replace("CURRENT", "-100e-6").replace("WIDTH", "400.0")
    code, text = run_bench(tmp_path, source, [f"+params={written(tmp_path, flat_fits())}", "+rnm_vtune=0.8"])
    assert code == 0 and "ERROR" not in text, text
    assert float(text.split("during ")[1].split()[0]) == pytest.approx(0.0, abs=1e-9)
    assert 0.0 < float(text.split("vtune ")[1].split()[0]) < 0.8


TOP_BENCH = """
`timescale 1ns/1fs
module bench;
  logic ref_in = 0;
  logic [3:0] band = 4'd8;
  logic [4:0] bias = 5'd20;
  logic [1:0] icp = 2'd0;
  logic cal = 1, hold = 1, en = 1;
  logic clk_p, clk_n, clk_logic, fb, amp_ok, in_window, vt_low, vt_high;
  reuna_rnm dut (.*);
  always #3.2 ref_in = ~ref_in;
  initial begin
    #1000 $display("frequency %.3f", dut.frequency_hz);
    $finish;
  end
endmodule
"""


def test_parameters_load(tmp_path):
    code, text = run_bench(tmp_path, TOP_BENCH, [f"+params={written(tmp_path, flat_fits(5.01e9))}"])
    assert code == 0 and "frequency 5010000000.000" in text, text


@pytest.mark.parametrize("damage", ["no file", "missing name", "garbled line", "word value"])
def test_bad_parameters_are_fatal(tmp_path, damage):
    path = written(tmp_path, flat_fits())
    text = path.read_text()
    if damage == "no file":
        path = tmp_path / "none.txt"
    elif damage == "missing name":
        path.write_text(text.replace("osc_start_s ", "osc_begin_s "))
    elif damage == "garbled line":
        path.write_text(text.replace("vt_low_v 0.4", "vt_low_v 0.4 V"))
    else:
        path.write_text(text.replace("vt_low_v 0.4", "vt_low_v 0.4x"))
    code, text = run_bench(tmp_path, TOP_BENCH, [f"+params={path}"])
    assert "FATAL" in text, text


def test_verilator_reads_the_models():
    print("Verilator lint of the models and both harnesses")
    for harness, top, sources in [(rnm.STEP, "rnm_step", []), (rnm.COLD_START, "rnm_cold_start", rnm.CONTROLLER)]:
        command = ["verilator", "--lint-only", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                   "--top-module", top, *map(str, sources), *map(str, rnm.MODEL), str(harness)]
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
        assert result.returncode == 0 and "%Error" not in result.stderr, result.stderr[:2000]


def test_cold_start_locks(tmp_path):
    print("cold start of the controller around the models, tank centred on 5 GHz")
    fits = flat_fits(kvco=200e6)
    fits["tuning"] = {band: [(vtune, 5.0e9 + (8 - band) * 60e6 + 200e6 * (vtune - 0.8)) for vtune in (0.4, 0.8, 1.4)]
                      for band in range(16)}
    figures = rnm.cold_start(written(tmp_path, fits), tmp_path)
    assert 5 < figures["cold_start_us"] < 20
    assert figures["band"] == 8 and abs(figures["lock_phase_error_ps"]) <= 50


def test_cold_start_without_lock_fails(tmp_path):
    print("cold start with every band 10% above the target must fail")
    with pytest.raises(rnm.RnmError):
        rnm.cold_start(written(tmp_path, flat_fits(5.5e9, kvco=100e6)), tmp_path)


def test_temperature_moves_the_step_and_vt_hold(tmp_path):
    print("100 C above the corner: the C-V step and vt_hold move along vtune, the tank drops 34 MHz")
    fits = flat_fits(kvco=200e6)
    fits.update(temp_drift_hz_per_c=-0.34e6, temp_vtune_shift_v_per_c=1.5e-3, vt_hold_drift_v_per_c=1.56e-3)
    code, text = run_bench(tmp_path, TOP_BENCH, [f"+params={written(tmp_path, fits)}", "+rnm_temp_c=127"])
    hertz = float(text.split("frequency ")[1].split()[0])
    assert code == 0 and hertz == pytest.approx(5.0e9 + 200e6 * 0.006 - 34e6, abs=1.0), text


@pytest.mark.parametrize("offset", [20e-12, -20e-12])
def test_static_offset_appears_at_the_pins(tmp_path, offset):
    print(f"detector offset {offset * 1e12:.0f} ps: the loop settles with fb that far from ref")
    fits = flat_fits(kvco=250e6)
    fits["pfd_offset_s"] = offset
    errors = rnm.step_response(written(tmp_path, fits), tmp_path, 8, 20, 0.8, 0, 0.0, 300, 0.0)
    assert errors[-1] == pytest.approx(offset, abs=1e-12)


def test_agrees_with_the_behavioural_loop(tmp_path):
    print("the same loop in ngspice (bench/loop_behavioural.sp) against the model, 300 ps step")
    import pll_measure as measure

    deck = ROOT / "bench" / "loop_behavioural.sp"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    wave = measure.read_wrdata(tmp_path / "loop_behavioural.txt", ["ref", "fb", "vtune"])
    _, behavioural = measure.lock_errors(wave, 0.9, 2e-9 - STEP - 1e-12)

    # the deck's figures: 160 MHz/V about 0.9 V, 200 uA, the planned filter, 0.6 ns reset, 30 ps source edges
    fits = flat_fits(kvco=160e6)
    fits["tuning"] = {band: [(vtune, 5.0e9 + 160e6 * (vtune - 0.9)) for vtune in (0.4, 0.9, 1.4)] for band in range(16)}
    fits["icp"] = {code: (200e-6, 200e-6) for code in range(4)}
    fits["filter"]["c_vtune_f"] = 0.0
    fits["pfd_reset_s"] = 0.6e-9
    model = rnm.step_response(written(tmp_path, fits), tmp_path, 8, 20, 0.9, 0, STEP, len(behavioural), 30e-12)
    assert len(behavioural) >= 120
    assert rnm.model_error_pct(model, behavioural, STEP) < 3.0
