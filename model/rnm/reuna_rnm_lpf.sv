// Reuna loop filter model
`timescale 1ns/1fs

module reuna_rnm_lpf (
  input  real    current_a,
  input  logic   cal,
  input  logic   ref_in,
  input  logic   fb,
  input  real    supply_v,
  input  real    temperature_c,
  output real    segment_start_ns,
  output real    segment_level_v,
  output real    segment_slope_v_per_ns,
  output real    segment_decay_v,
  output real    segment_tau_ns,
  output int     segment_id,
  output real    vtune_v
);
  import reuna_rnm_params::*;

  real resistance = value("filter_r_ohm");
  real c1 = value("filter_c1_f");
  real c2 = value("filter_c2_f") + value("filter_c_vtune_f");  // C2 with the varactor and pump load
  real vt_hold = value("vt_hold_v");
  real vt_hold_drift = value("vt_hold_drift_v_per_c");
  real nominal_temp = value("temp_c");
  real total = c1 + c2;
  real tau_ns = resistance * c1 * c2 / total * 1e9;
  real hold_tau_ns = resistance * c1 * 1e9;

  // state at state_ns: vtune, the C1 node, and the current in use
  real state_ns = 0.0;
  real vtune = preset();
  real zero = vtune;
  real current = 0.0;
  bit pinned = 0;
  real pin_level = 0.0;

  initial begin
    segment_id = 0;
    publish();
    #0 retake();
  end

  // start both nodes at 0 V unless the bench presets them
  function automatic real preset();
    real setting;
    if ($value$plusargs("rnm_vtune=%f", setting)) return setting;
    return 0.0;
  endfunction

  // voltages after elapsed ns in the present mode
  task automatic evolve(input real elapsed, output real new_vtune, output real new_zero);
    real charge;
    real difference;
    real settled;
    real fade;
    if (pinned) begin
      new_vtune = pin_level;
      new_zero = pin_level + (zero - pin_level) * $exp(-elapsed / hold_tau_ns);
      return;
    end
    charge = c2 * vtune + c1 * zero + current * elapsed * 1e-9;
    settled = current * tau_ns * 1e-9 / c2;
    fade = $exp(-elapsed / tau_ns);
    difference = settled + (vtune - zero - settled) * fade;
    new_vtune = (charge + c1 * difference) / total;
    new_zero = (charge - c2 * difference) / total;
  endtask

  // find when the present segment reached a rail, by bisection
  task automatic crossing(input real elapsed, input real level, output real hit);
    real low;
    real high;
    real middle;
    real probe_vtune;
    real probe_zero;
    low = 0.0;
    high = elapsed;
    repeat (60) begin
      middle = 0.5 * (low + high);
      evolve(middle, probe_vtune, probe_zero);
      if ((probe_vtune - level) * (vtune - level) > 0.0) low = middle;
      else high = middle;
    end
    hit = high;
  endtask

  // bring the state up to now, pinning vtune where the pump drove it into a rail
  task automatic advance();
    real now;
    real new_vtune;
    real new_zero;
    real rail;
    real hit;
    real level;
    now = $realtime;
    rail = supply_v;
    evolve(now - state_ns, new_vtune, new_zero);
    if (!pinned && (new_vtune > rail || new_vtune < 0.0)) begin
      level = new_vtune > rail ? rail : 0.0;
      crossing(now - state_ns, level, hit);
      evolve(hit, new_vtune, new_zero);
      vtune = level;
      zero = new_zero;
      state_ns = state_ns + hit;
      pinned = 1;
      pin_level = level;
      evolve(now - state_ns, new_vtune, new_zero);
      segment_id++;
    end
    vtune = new_vtune;
    zero = new_zero;
    state_ns = now;
    assert (vtune >= -1e-9 && vtune <= rail + 1e-9) else $error("reuna_rnm: vtune %.4f V outside 0 to %.3f V", vtune, rail);
  endtask

  // put out the present segment in ns
  task automatic publish();
    real settled;
    real charge;
    segment_start_ns = state_ns;
    segment_tau_ns = tau_ns;
    if (pinned) begin
      segment_level_v = pin_level;
      segment_slope_v_per_ns = 0.0;
      segment_decay_v = 0.0;
    end else begin
      charge = c2 * vtune + c1 * zero;
      settled = current * tau_ns * 1e-9 / c2;
      segment_level_v = (charge + c1 * settled) / total;
      segment_slope_v_per_ns = current / total * 1e-9;
      segment_decay_v = c1 * (vtune - zero - settled) / total;
    end
    vtune_v = vtune;
    segment_id++;
  endtask

  // switch mode on a new pump current or calibration level
  always @(current_a or cal or supply_v or temperature_c) retake();

  task automatic retake();
    advance();
    current = current_a;
    if (cal === 1'b1) begin
      pinned = 1;
      pin_level = vt_hold + vt_hold_drift * (temperature_c - nominal_temp);
    end else if (supply_v < vtune) begin
      pinned = 1;
      pin_level = supply_v;
    end else begin
      pinned = 0;
    end
    publish();
  endtask

  // check the rails on every clock edge
  always @(ref_in or fb) begin : rails
    int previous;
    previous = segment_id;
    advance();
    if (segment_id != previous) publish();
    else vtune_v = vtune;
  end

endmodule
