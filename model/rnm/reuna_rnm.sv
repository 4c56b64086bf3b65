// Reuna analog top model
`timescale 1ns/1fs

module reuna_rnm (
  input  logic       ref_in,
  input  logic [3:0] band,
  input  logic [4:0] bias,
  input  logic [1:0] icp,
  input  logic       cal,
  input  logic       hold,
  input  logic       en,
  output logic       clk_p,
  output logic       clk_n,
  output logic       clk_logic,
  output logic       fb,
  output logic       amp_ok,
  output logic       in_window,
  output logic       vt_low,
  output logic       vt_high
);
  import reuna_rnm_params::*;

  // test hooks, set from plusargs at time 0 or by a bench at any time
  real offset_ppm = 0.0;
  real offset_hz = 0.0;
  real amplitude_scale = 1.0;
  real supply_v = value("vdd");
  real temperature_c = value("temp_c");
  bit feedback_stop = 0;
  bit park_clock = 0;

  // state that benches read
  real vtune_v;
  real frequency_hz;
  real amplitude_v;
  real phase_error_s;
  int cycle_count;
  real pump_current_a;

  logic ready;
  logic running;
  int d2_count;
  logic up;
  logic dn;
  real filter_vtune_v;
  real segment_start_ns;
  real segment_level_v;
  real segment_slope_v_per_ns;
  real segment_decay_v;
  real segment_tau_ns;
  int segment_id;

  initial begin : hooks
    real setting;
    if ($value$plusargs("rnm_offset_ppm=%f", setting)) offset_ppm = setting;
    if ($value$plusargs("rnm_offset_hz=%f", setting)) offset_hz = setting;
    if ($value$plusargs("rnm_amplitude_scale=%f", setting)) amplitude_scale = setting;
    if ($value$plusargs("rnm_supply_v=%f", setting)) supply_v = setting;
    if ($value$plusargs("rnm_temp_c=%f", setting)) temperature_c = setting;
    if ($test$plusargs("rnm_feedback_stop")) feedback_stop = 1;
    if ($test$plusargs("rnm_park_clock")) park_clock = 1;
  end

  always @(filter_vtune_v) vtune_v = filter_vtune_v;

  // no unknown code or control once the reference runs
  // The reduction stands in for $isunknown, which Icarus 13 misreads on a long concatenation.
  always @(posedge clk_logic)
    assert ((^{band, bias, icp, cal, hold, en}) !== 1'bx)
    else $error("reuna_rnm: unknown input band %b bias %b icp %b cal %b hold %b en %b", band, bias, icp, cal, hold, en);

  reuna_rnm_bias bias_block (
    .en(en),
    .ready(ready)
  );

  reuna_rnm_osc osc (
    .ready(ready),
    .band(band),
    .bias(bias),
    .segment_start_ns(segment_start_ns),
    .segment_level_v(segment_level_v),
    .segment_slope_v_per_ns(segment_slope_v_per_ns),
    .segment_decay_v(segment_decay_v),
    .segment_tau_ns(segment_tau_ns),
    .segment_id(segment_id),
    .supply_v(supply_v),
    .temperature_c(temperature_c),
    .offset_ppm(offset_ppm),
    .offset_hz(offset_hz),
    .amplitude_scale(amplitude_scale),
    .running(running),
    .cycle_count(cycle_count),
    .frequency_hz(frequency_hz),
    .amplitude_v(amplitude_v)
  );

  reuna_rnm_ampdet ampdet (
    .clk(clk_logic),
    .en(en),
    .running(running),
    .cal(cal),
    .hold(hold),
    .amplitude_v(amplitude_v),
    .amp_ok(amp_ok)
  );

  reuna_rnm_cml_div2 div2 (
    .en(en),
    .cycle_count(cycle_count),
    .d2_count(d2_count)
  );

  reuna_rnm_div16 div16 (
    .d2_count(d2_count),
    .stop(feedback_stop),
    .fb(fb)
  );

  reuna_rnm_tspc_div2 refdiv (
    .clk(ref_in),
    .q(clk_logic)
  );

  reuna_rnm_pfd pfd (
    .ref_in(ref_in),
    .fb(fb),
    .up(up),
    .dn(dn),
    .in_window(in_window),
    .phase_error_s(phase_error_s)
  );

  reuna_rnm_cp cp (
    .up(up),
    .dn(dn),
    .hold(hold),
    .en(en),
    .icp(icp),
    .vtune_v(filter_vtune_v),
    .current_a(pump_current_a),
    .vt_low(vt_low),
    .vt_high(vt_high)
  );

  reuna_rnm_lpf lpf (
    .current_a(pump_current_a),
    .cal(cal),
    .ref_in(ref_in),
    .fb(fb),
    .supply_v(supply_v),
    .temperature_c(temperature_c),
    .segment_start_ns(segment_start_ns),
    .segment_level_v(segment_level_v),
    .segment_slope_v_per_ns(segment_slope_v_per_ns),
    .segment_decay_v(segment_decay_v),
    .segment_tau_ns(segment_tau_ns),
    .segment_id(segment_id),
    .vtune_v(filter_vtune_v)
  );

  reuna_rnm_cml_buf buffer (
    .en(en),
    .running(running),
    .cycle_count(cycle_count),
    .frequency_hz(frequency_hz),
    .park(park_clock),
    .clk_p(clk_p),
    .clk_n(clk_n)
  );

endmodule
