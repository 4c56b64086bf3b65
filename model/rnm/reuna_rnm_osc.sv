// Reuna oscillator model
`timescale 1ns/1fs

module reuna_rnm_osc (
  input  logic       ready,
  input  logic [3:0] band,
  input  logic [4:0] bias,
  input  real        segment_start_ns,
  input  real        segment_level_v,
  input  real        segment_slope_v_per_ns,
  input  real        segment_decay_v,
  input  real        segment_tau_ns,
  input  int         segment_id,
  input  real        supply_v,
  input  real        temperature_c,
  input  real        offset_ppm,
  input  real        offset_hz,
  input  real        amplitude_scale,
  output logic       running,
  output int         cycle_count,
  output real        frequency_hz,
  output real        amplitude_v
);
  import reuna_rnm_params::*;

  localparam int MAX_POINTS = 64;

  // Half the feedback period. The dividers count cycles, so no event is spent on the 5 GHz wave or on d2.
  localparam int STRIDE = 16;

  // tuning curves, one a band, with their monotone cubic slopes
  int points[16];
  real curve_vtune[16][MAX_POINTS];
  real curve_hz[16][MAX_POINTS];
  real curve_slope[16][MAX_POINTS];

  // amplitude against bias code at band 8
  int amplitude_points;
  int amplitude_code[32];
  real amplitude_volts[32];

  real nominal_vdd = value("vdd");
  real nominal_temp = value("temp_c");
  real supply_drift = value("supply_drift_hz_per_v");
  real temp_drift = value("temp_drift_hz_per_c");
  real temp_shift = value("temp_vtune_shift_v_per_c");
  real start_ns = value("osc_start_s") * 1e9;
  bit loaded = 0;
  real amplitude_target;

  // inputs as last taken, so an interval closes on the values it ran with
  real used_start;
  real used_level;
  real used_slope;
  real used_decay;
  real used_tau;
  int used_band;
  real used_supply;
  real used_temp;
  real used_ppm;
  real used_hz;

  initial begin
    running = 0;
    cycle_count = 0;
    frequency_hz = 0.0;
    amplitude_v = 0.0;
    load_curves();
    loaded = 1;
  end

  // read the curves and fix their end slopes
  task automatic load_curves();
    string prefix;
    for (int code = 0; code < 16; code++) begin
      $sformat(prefix, "tuning_band%0d_", code);
      points[code] = $rtoi(value({prefix, "points"}));
      if (points[code] < 2 || points[code] > MAX_POINTS)
        $fatal(1, "reuna_rnm: band %0d has %0d tuning points, 2 to %0d allowed", code, points[code], MAX_POINTS);
      for (int index = 0; index < points[code]; index++) begin
        curve_vtune[code][index] = value($sformatf("%svtune%0d_v", prefix, index));
        curve_hz[code][index] = value($sformatf("%sfreq%0d_hz", prefix, index));
        if (index > 0 && curve_vtune[code][index] <= curve_vtune[code][index - 1])
          $fatal(1, "reuna_rnm: band %0d tuning points must rise in vtune", code);
      end
      monotone_slopes(code);
    end
    amplitude_points = $rtoi(value("amplitude_points"));
    if (amplitude_points < 1 || amplitude_points > 32) $fatal(1, "reuna_rnm: %0d amplitude points", amplitude_points);
    for (int index = 0; index < amplitude_points; index++) begin
      amplitude_code[index] = $rtoi(value($sformatf("amplitude%0d_code", index)));
      amplitude_volts[index] = value($sformatf("amplitude%0d_v", index));
      if (index > 0 && amplitude_code[index] <= amplitude_code[index - 1])
        $fatal(1, "reuna_rnm: amplitude codes must rise");
    end
  endtask

  // Fritsch-Carlson slopes keep each piece monotone between measured points
  task automatic monotone_slopes(int code);
    int count;
    real width[MAX_POINTS];
    real secant[MAX_POINTS];
    real weight_left;
    real weight_right;
    real end_slope;
    count = points[code];
    for (int index = 0; index < count - 1; index++) begin
      width[index] = curve_vtune[code][index + 1] - curve_vtune[code][index];
      secant[index] = (curve_hz[code][index + 1] - curve_hz[code][index]) / width[index];
    end
    if (count == 2) begin
      curve_slope[code][0] = secant[0];
      curve_slope[code][1] = secant[0];
      return;
    end
    for (int index = 1; index < count - 1; index++) begin
      if (secant[index - 1] * secant[index] <= 0.0) curve_slope[code][index] = 0.0;
      else begin
        weight_left = 2.0 * width[index] + width[index - 1];
        weight_right = width[index] + 2.0 * width[index - 1];
        curve_slope[code][index] = (weight_left + weight_right)
                                   / (weight_left / secant[index - 1] + weight_right / secant[index]);
      end
    end
    end_slope = ((2.0 * width[0] + width[1]) * secant[0] - width[0] * secant[1]) / (width[0] + width[1]);
    curve_slope[code][0] = clip_end(end_slope, secant[0], secant[1]);
    end_slope = ((2.0 * width[count - 2] + width[count - 3]) * secant[count - 2] - width[count - 2] * secant[count - 3])
                / (width[count - 2] + width[count - 3]);
    curve_slope[code][count - 1] = clip_end(end_slope, secant[count - 2], secant[count - 3]);
  endtask

  function automatic real clip_end(real slope, real near, real far);
    if (slope * near <= 0.0) return 0.0;
    if (near * far <= 0.0 && (slope < 0.0 ? -slope : slope) > 3.0 * (near < 0.0 ? -near : near)) return 3.0 * near;
    return slope;
  endfunction

  // frequency of a band at vtune, straight beyond the end points
  function automatic real tuning(int code, real vtune);
    int last;
    int index;
    real width;
    real share;
    real share2;
    real share3;
    last = points[code] - 1;
    if (vtune <= curve_vtune[code][0])
      return curve_hz[code][0] + curve_slope[code][0] * (vtune - curve_vtune[code][0]);
    if (vtune >= curve_vtune[code][last])
      return curve_hz[code][last] + curve_slope[code][last] * (vtune - curve_vtune[code][last]);
    index = 0;
    while (vtune > curve_vtune[code][index + 1]) index++;
    width = curve_vtune[code][index + 1] - curve_vtune[code][index];
    share = (vtune - curve_vtune[code][index]) / width;
    share2 = share * share;
    share3 = share2 * share;
    return (2.0 * share3 - 3.0 * share2 + 1.0) * curve_hz[code][index]
         + (share3 - 2.0 * share2 + share) * width * curve_slope[code][index]
         + (-2.0 * share3 + 3.0 * share2) * curve_hz[code][index + 1]
         + (share3 - share2) * width * curve_slope[code][index + 1];
  endfunction

  // amplitude against bias code, linear between measured codes, flat beyond them
  function automatic real amplitude_of(int code);
    int index;
    if (code <= amplitude_code[0]) return amplitude_volts[0];
    if (code >= amplitude_code[amplitude_points - 1]) return amplitude_volts[amplitude_points - 1];
    index = 0;
    while (code > amplitude_code[index + 1]) index++;
    return amplitude_volts[index] + (amplitude_volts[index + 1] - amplitude_volts[index])
           * (code - amplitude_code[index]) / (amplitude_code[index + 1] - amplitude_code[index]);
  endfunction

  task automatic take_inputs();
    used_start = segment_start_ns;
    used_level = segment_level_v;
    used_slope = segment_slope_v_per_ns;
    used_decay = segment_decay_v;
    used_tau = segment_tau_ns;
    used_band = band;
    used_supply = supply_v;
    used_temp = temperature_c;
    used_ppm = offset_ppm;
    used_hz = offset_hz;
  endtask

  // frequency at time now, from the inputs last taken
  function automatic real frequency_at(real now);
    real vtune;
    real hertz;
    vtune = segment_voltage(now, used_start, used_level, used_slope, used_decay, used_tau, used_supply);
    hertz = tuning(used_band, vtune - temp_shift * (used_temp - nominal_temp))
          + supply_drift * (used_supply - nominal_vdd) + temp_drift * (used_temp - nominal_temp);
    hertz = hertz * (1.0 + used_ppm * 1e-6) + used_hz;
    assert (hertz > 1e9) else $error("reuna_rnm: oscillator frequency %.4g Hz out of range", hertz);
    if (hertz < 1e9) hertz = 1e9;
    return hertz;
  endfunction

  // amplitude the bias code would give
  always @(bias or amplitude_scale or loaded) begin
    if (loaded && !$isunknown(bias)) amplitude_target = amplitude_of(bias) * amplitude_scale;
    else amplitude_target = 0.0;
    amplitude_v = running ? amplitude_target : 0.0;
  end

  // start after the start-up time, stop at once
  always begin
    wait (ready === 1'b1 && amplitude_target > 0.0);
    fork
      #(start_ns) running = 1;
      wait (!(ready === 1'b1 && amplitude_target > 0.0));
    join_any
    disable fork;
    amplitude_v = running ? amplitude_target : 0.0;
    wait (!(ready === 1'b1 && amplitude_target > 0.0));
    running = 0;
    amplitude_v = 0.0;
    frequency_hz = 0.0;
  end

  // true while the open interval runs at one frequency
  function automatic bit steady(real now);
    real decay;
    if (used_slope != 0.0) return 0;
    if (used_decay == 0.0) return 1;
    decay = used_decay * $exp(-(now - used_start) / used_tau);
    return decay < 1e-7 && decay > -1e-7;
  endfunction

  // sub-interval short against the filter's time constant
  function automatic real substep();
    return used_tau / 8.0 < 0.4 ? used_tau / 8.0 : 0.4;
  endfunction

  // cycles run from start to finish ns, by Simpson's rule on sub-intervals
  function automatic real cycles_between(real start, real finish);
    int count;
    real width;
    real total;
    real left;
    real right;
    if (finish <= start) return 0.0;
    if (steady(start)) return (finish - start) * 1e-9 * frequency_at(start);
    count = $rtoi((finish - start) / substep()) + 1;
    width = (finish - start) / count;
    total = 0.0;
    left = frequency_at(start);
    for (int index = 0; index < count; index++) begin
      right = frequency_at(start + (index + 1) * width);
      total += width * 1e-9 * (left + 4.0 * frequency_at(start + (index + 0.5) * width) + right) / 6.0;
      left = right;
    end
    return total;
  endfunction

  // time at which the phase has advanced by the given cycles
  function automatic real time_after(real start, real wanted);
    real width;
    real done;
    real here;
    real left;
    real middle;
    real right;
    real gained;
    real span;
    if (steady(start)) return start + wanted / frequency_at(start) * 1e9;
    width = substep();
    done = 0.0;
    here = start;
    left = frequency_at(here);
    forever begin
      middle = frequency_at(here + 0.5 * width);
      right = frequency_at(here + width);
      gained = width * 1e-9 * (left + 4.0 * middle + right) / 6.0;
      if (done + gained >= wanted) break;
      done += gained;
      here += width;
      left = right;
    end

    // Newton steps inside the last sub-interval
    span = (wanted - done) / left * 1e9;
    repeat (3) begin
      right = frequency_at(here + span);
      gained = span * 1e-9 * (left + 4.0 * frequency_at(here + 0.5 * span) + right) / 6.0;
      span += (wanted - done - gained) / right * 1e9;
    end
    return here + span;
  endfunction

  // Advance the phase from event to event and report every STRIDE whole cycles. An input change closes
  // the open interval with the values it ran with, so the edges keep their time to well under a femtosecond.
  initial begin : phase
    real last_ns;
    real phase_cycles;
    real next_ns;
    real now;
    bit fired;
    wait (loaded);
    forever begin
      wait (running);
      last_ns = $realtime;
      phase_cycles = 0.0;
      take_inputs();
      frequency_hz = frequency_at(last_ns);
      while (running) begin
        next_ns = time_after(last_ns, STRIDE - phase_cycles);
        fired = 0;
        fork
          begin
            #(next_ns - $realtime);
            fired = 1;
          end
          @(segment_id or band or supply_v or temperature_c or offset_ppm or offset_hz or running);
        join_any
        disable fork;
        now = $realtime;
        if (fired) begin
          last_ns = next_ns;
          phase_cycles = 0.0;
          cycle_count += STRIDE;
        end else begin
          phase_cycles += cycles_between(last_ns, now);
          last_ns = now;
          take_inputs();
          if (phase_cycles >= STRIDE - 1e-9) begin
            phase_cycles -= STRIDE;
            cycle_count += STRIDE;
          end
        end
        frequency_hz = frequency_at(last_ns);
      end
      frequency_hz = 0.0;
    end
  end

endmodule
