// Logic bench around the real-number model

`timescale 1ps / 1fs

module tb_logic;

  localparam real ReferenceHz = 156.25e6;

  // Reference source
  real  reference_hz = ReferenceHz;
  bit   reference_on = 1'b1;
  int   seed         = 7;
  logic ref_in       = 1'b0;

  // Controller pins
  logic       rst_n = 1'b1;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       en, cal, hold, lock;
  logic [3:0] band;
  logic [4:0] bias;
  logic [1:0] icp;

  // Model pins
  logic clk_p, clk_n, model_clk_logic, model_fb;
  logic model_amp_ok, model_in_window, model_vt_low, model_vt_high;

  // Direct stimulus, used in place of the model by the directed cases
  bit   direct = 1'b0;
  logic direct_clk_logic = 1'b0, direct_fb = 1'b0;
  logic direct_amp_ok = 1'b0, direct_in_window = 1'b0;

  logic clk_logic, fb, amp_ok, in_window, vt_low, vt_high;

  assign clk_logic = direct ? direct_clk_logic : model_clk_logic;
  assign fb        = direct ? direct_fb        : model_fb;
  assign amp_ok    = direct ? direct_amp_ok    : model_amp_ok;
  assign in_window = direct ? direct_in_window : model_in_window;
  assign vt_low    = direct ? 1'b0             : model_vt_low;
  assign vt_high   = direct ? 1'b0             : model_vt_high;

  reuna_ctrl ctrl (
    .clk_logic, .rst_n, .fb, .amp_ok, .in_window, .vt_low, .vt_high,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .en, .band, .bias, .icp, .cal, .hold, .lock
  );

  reuna_rnm rnm (
    .ref_in, .band, .bias, .icp, .cal, .hold, .en,
    .clk_p, .clk_n, .clk_logic(model_clk_logic), .fb(model_fb),
    .amp_ok(model_amp_ok), .in_window(model_in_window),
    .vt_low(model_vt_low), .vt_high(model_vt_high)
  );

  // Model test hooks
  `define MODEL_PHASE_ERROR_S   rnm.phase_error_s
  `define MODEL_VTUNE_V         rnm.vtune_v
  `define MODEL_FREQUENCY_HZ    rnm.frequency_hz
  `define MODEL_AMPLITUDE       rnm.amplitude_scale
  `define MODEL_FEEDBACK_STOP   rnm.feedback_stop
  `define MODEL_VDD_V           rnm.supply_v
  `define MODEL_TEMP_C          rnm.temperature_c

  // Reference, stopped low while reference_on is clear
  always begin
    if (!reference_on) begin
      wait (reference_on);
    end else begin
      #(0.5e12 / reference_hz);
      ref_in = ~ref_in;
    end
  end

  // Checks
  string case_name;
  int    checks   = 0;
  int    failures = 0;
  real   release_ps = 0.0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (condition) begin
      $display("  pass  %s", what);
    end else begin
      failures++;
      $display("  FAIL  %s", what);
    end
  endtask

  function automatic real now_us();
    return $realtime / 1e6;
  endfunction

  // States the sequencer has been in since the last clear
  bit [15:0] visited;
  always @(negedge clk_logic) visited[ctrl.state] = 1'b1;

  localparam int StStart = 2, StTrim = 3, StBand = 4, StRecheck = 6, StAcquire = 7, StFailed = 10;

  // Pump code of every band outside manual mode
  localparam logic [1:0] PumpCode = 2'd1;

  // Bands seen outside manual mode, and those seen with another pump code
  bit [15:0] pump_bands, pump_wrong;
  always @(negedge clk_logic)
    if (rst_n && !ctrl.ctrl_manual && !$isunknown(band)) begin
      pump_bands[band] = 1'b1;
      if (icp !== PumpCode) pump_wrong[band] = 1'b1;
    end

  // Register port
  task automatic reg_write(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk_logic);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_logic);
    reg_we    = 1'b0;
  endtask

  task automatic reg_read(input logic [2:0] address, output logic [7:0] data);
    @(negedge clk_logic);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  // Reset and wait for lock
  task automatic start_up();
    rst_n = 1'b1;
    #1000 rst_n = 1'b0;
    #100000 rst_n = 1'b1;
    release_ps = $realtime;
  endtask

  real flag_us, flag_phase_ps;

  task automatic wait_lock(input real limit_us, output real found_us, output real phase_ps);
    flag_us = -1.0;
    flag_phase_ps = 0.0;
    fork
      begin
        @(posedge lock);
        flag_us = ($realtime - release_ps) / 1e6;
        flag_phase_ps = `MODEL_PHASE_ERROR_S * 1e12;
      end
      #(limit_us * 1e6);
    join_any
    disable fork;
    found_us = flag_us;
    phase_ps = flag_phase_ps;
  endtask

  // Lock from reset, checking the time and the phase error at the flag
  task automatic lock_from_reset(input real limit_us, output bit locked);
    real found_us, phase_ps;
    start_up();
    wait_lock(40.0, found_us, phase_ps);
    locked = found_us >= 0.0;
    if (locked)
      $display("  lock flag at %.2f us, band %0d, bias %0d, phase error %.1f ps",
               found_us, band, bias, phase_ps);
    check(locked && found_us <= limit_us, $sformatf("lock within %.0f us of reset release", limit_us));
    check(locked && phase_ps < 50.0 && phase_ps > -50.0, "phase error under 50 ps when the flag rises");
  endtask

  // Lock must hold for a while, with no sticky loss
  task automatic hold_lock(input real span_us, input string what);
    bit dropped = 1'b0;
    logic [7:0] status;
    fork
      @(negedge lock) dropped = 1'b1;
      #(span_us * 1e6);
    join_any
    disable fork;
    reg_read(3'd4, status);
    check(!dropped && lock && !status[1], what);
  endtask

  // Wait for the calibration to end in a failure
  task automatic expect_failure(input logic [1:0] reason, input real limit_us, input string what);
    logic [7:0] status;
    logic [3:0] band_then;
    logic [4:0] bias_then;
    bit         rose = 1'b0;
    fork
      wait (ctrl.state == StFailed);
      #(limit_us * 1e6);
    join_any
    disable fork;
    reg_read(3'd4, status);
    $display("  status %b at %.2f us, band %0d, bias %0d", status, now_us(), band, bias);
    check(status[3] && status[5:4] == reason, $sformatf("cal_fail with reason %0d (%s)", reason, what));
    band_then = band;
    bias_then = bias;
    fork
      @(posedge lock) rose = 1'b1;
      #5000000;
    join_any
    disable fork;
    check(!rose && !lock, "lock stays low after the failure");
    check(band == band_then && bias == bias_then, "codes stay put after the failure");
  endtask

  // Cases
  task automatic run_cold_start();
    bit locked;
    logic [7:0] status;
    lock_from_reset(20.0, locked);
    reg_read(3'd4, status);
    check(status[2] && !status[3], "cal_done set, cal_fail clear");
    check(band != 4'd0 && band != 4'd15, "band search ended inside the bank");
    $display("  bands seen %b, with another pump code %b", pump_bands, pump_wrong);
    check($countones(pump_bands) >= 4 && pump_wrong == '0, $sformatf("pump code %0d in every band the search tried", PumpCode));
    if (locked) hold_lock(5.0, "lock holds for 5 us after the flag");
  endtask

  task automatic run_no_amplitude();
    `MODEL_AMPLITUDE = 0.1;
    start_up();
    expect_failure(2'd1, 20.0, "no bias code gives amp_ok");
    check(bias == 5'd31, "bias left at the top code");
  endtask

  task automatic run_target_outside(input real ratio, input logic [3:0] end_code);
    reference_hz = ReferenceHz * ratio;
    start_up();
    expect_failure(2'd2, 20.0, $sformatf("target %.2f GHz outside the bands", 32.0 * reference_hz / 1e9));
    check(band == end_code, $sformatf("band left at end code %0d", end_code));
    check(icp == PumpCode && pump_wrong == '0, $sformatf("pump code %0d at end code %0d and on the way", PumpCode, end_code));
  endtask

  task automatic run_no_lock();
    start_up();
    wait (ctrl.state == StRecheck);
    $display("  reference moved 3%% at %.2f us, after the band search", now_us());
    reference_hz = ReferenceHz * 1.03;
    expect_failure(2'd3, 15.0, "no lock after acquisition");
  endtask

  task automatic run_loss_and_recovery();
    bit locked;
    real found_us, phase_ps, step_us;
    logic [3:0] band_before;
    logic [7:0] status;
    lock_from_reset(20.0, locked);
    band_before = band;
    step_us = now_us();
    $display("  reference moved 2.5%% at %.2f us", step_us);
    reference_hz = ReferenceHz * 1.025;
    fork
      @(negedge lock);
      #3000000;
    join_any
    disable fork;
    check(!lock, "lock drops within 3 us of the step");
    visited = '0;
    release_ps = $realtime;
    wait_lock(25.0, found_us, phase_ps);
    $display("  lock again after %.2f us, band %0d (was %0d), phase error %.1f ps",
             found_us, band, band_before, phase_ps);
    check(visited[StBand], "auto-recalibration ran the band search");
    check(found_us >= 0.0 && phase_ps < 50.0 && phase_ps > -50.0, "lock again with phase error under 50 ps");
    reg_read(3'd4, status);
    check(status[1], "sticky loss of lock set");
    reg_write(3'd4, 8'h02);
    reg_read(3'd4, status);
    check(!status[1] && status[0], "sticky loss of lock clears on a write of one, lock kept");
  endtask

  task automatic run_hold();
    bit locked, codes_moved = 1'b0;
    real found_us, phase_ps;
    logic [3:0] band_before;
    logic [4:0] bias_before;
    logic [7:0] status;
    lock_from_reset(20.0, locked);
    reg_write(3'd0, 8'h15);
    band_before = band;
    bias_before = bias;
    check(hold && !cal, "hold turns the pump off and leaves vtune free");
    visited = '0;
    reference_hz = ReferenceHz * 1.025;
    $display("  hold set, reference moved 2.5%% at %.2f us", now_us());
    fork
      @(negedge lock);
      #3000000;
    join_any
    disable fork;
    check(!lock, "lock drops in hold");
    fork
      begin
        forever begin
          @(band or bias);
          codes_moved = 1'b1;
        end
      end
      #10000000;
    join_any
    disable fork;
    reg_read(3'd4, status);
    check(status[1], "sticky loss of lock set in hold");
    check(!codes_moved && band == band_before && bias == bias_before, "codes frozen for 10 us in hold");
    check(!visited[StStart] && !visited[StBand], "no auto-recalibration in hold");
    check(hold, "pump still off");
    reg_write(3'd0, 8'h11);
    release_ps = $realtime;
    wait_lock(25.0, found_us, phase_ps);
    $display("  hold released, lock after %.2f us, band %0d", found_us, band);
    check(found_us >= 0.0, "lock again after hold is released");
  endtask

  task automatic run_power_down();
    bit locked;
    logic [7:0] data;
    lock_from_reset(20.0, locked);
    reg_write(3'd0, 8'h10);
    repeat (2) @(posedge clk_logic);
    check(!lock && !en, "power-down clears lock and en");
    reg_write(3'd6, 8'h02);
    reg_read(3'd6, data);
    check(data == 8'h02, "registers reachable in power-down");
    reg_write(3'd6, 8'h01);
    reg_write(3'd0, 8'h11);
    relock("enable");
  endtask

  // Lock again within 20 us of an event
  task automatic relock(input string event_name);
    real found_us, phase_ps;
    release_ps = $realtime;
    wait_lock(20.0, found_us, phase_ps);
    $display("  lock %.2f us after %s, phase error %.1f ps", found_us, event_name, phase_ps);
    check(found_us >= 0.0 && phase_ps < 50.0 && phase_ps > -50.0,
          $sformatf("lock within 20 us of %s, phase error under 50 ps", event_name));
  endtask

  task automatic run_manual();
    bit locked;
    real found_us, phase_ps;
    logic [7:0] band_code, bias_code, icp_code;
    lock_from_reset(20.0, locked);
    reg_read(3'd1, band_code);
    reg_read(3'd2, bias_code);
    reg_write(3'd0, 8'h08);
    reg_write(3'd1, band_code);
    reg_write(3'd2, bias_code);
    visited = '0;
    reg_write(3'd0, 8'h09);
    release_ps = $realtime;
    wait_lock(10.0, found_us, phase_ps);
    $display("  manual lock after %.2f us at band %0d bias %0d", found_us, band, bias);
    check(found_us >= 0.0 && phase_ps < 50.0 && phase_ps > -50.0, "manual mode locks on the register codes");
    check(!visited[StTrim] && !visited[StBand], "manual mode skips calibration");
    reg_write(3'd1, band_code + 8'd1);
    check(band == band_code[3:0] + 4'd1, "band follows the register in manual mode");
    reg_write(3'd3, 8'd2);
    reg_read(3'd3, icp_code);
    check(icp == 2'd2 && icp_code == 8'd2, "pump code follows the ICP register in manual mode");
  endtask

  task automatic run_manual_during_calibration();
    start_up();
    wait (ctrl.state == StBand);
    reg_write(3'd1, 8'd9);
    reg_write(3'd2, 8'd20);
    reg_write(3'd0, 8'h19);
    #1;
    check(band == 4'd9 && bias == 5'd20, "codes follow the registers as soon as manual is set");
    @(negedge clk_logic);
    visited = '0;
    #5000000;
    check(!visited[StBand] && !visited[StRecheck] && !visited[StFailed], "manual ends the calibration without a failure");
  endtask

  task automatic run_recal();
    bit locked;
    lock_from_reset(20.0, locked);
    visited = '0;
    reg_write(3'd0, 8'h13);
    @(negedge clk_logic);
    check(!lock, "recal clears lock");
    relock("recal");
    check(visited[StTrim] && visited[StBand], "recal ran the trim and the band search");
  endtask

  task automatic run_hold_during_calibration();
    bit codes_moved = 1'b0;
    start_up();
    wait (ctrl.state == StBand);
    reg_write(3'd0, 8'h15);
    fork
      forever begin
        @(band or bias);
        codes_moved = 1'b1;
      end
      #5000000;
    join_any
    disable fork;
    check(!codes_moved && ctrl.state == StBand, "hold freezes the band search for 5 us");
    reg_write(3'd0, 8'h11);
    relock("hold release");
  endtask

  task automatic run_stopped_feedback();
    bit locked;
    logic [7:0] status;
    bit flagged = 1'b0;
    lock_from_reset(20.0, locked);
    `MODEL_FEEDBACK_STOP = 1'b1;
    $display("  feedback stopped at %.2f us", now_us());
    fork
      @(negedge lock);
      #3000000;
    join_any
    disable fork;
    check(!lock, "lock drops within 3 us");
    repeat (20) begin
      #250000;
      reg_read(3'd4, status);
      if (status[6]) flagged = 1'b1;
    end
    check(flagged, "no-feedback status set within 5 us");
    check(!lock, "lock stays low");
  endtask

  // Clocks in phase, each edge a few ps either side of its ideal time
  task automatic run_in_phase();
    bit dropped = 1'b0;
    int shift_ps = 0;
    logic [7:0] status;
    void'($value$plusargs("shift_ps=%d", shift_ps));
    reference_on = 1'b0;
    direct = 1'b1;
    direct_amp_ok = 1'b1;
    direct_in_window = 1'b1;
    fork
      begin
        real edge_ps = 0.0;
        forever begin
          edge_ps += 6400.0;
          #(edge_ps - $realtime);
          direct_clk_logic = ~direct_clk_logic;
        end
      end
      begin
        real edge_ps = shift_ps;
        forever begin
          edge_ps += 3200.0;
          #(edge_ps + $dist_uniform(seed, -3, 3) - $realtime);
          direct_fb = ~direct_fb;
        end
      end
      begin
        start_up();
        reg_write(3'd0, 8'h08);
        reg_write(3'd0, 8'h09);
        fork
          @(posedge lock);
          #20000000;
        join_any
        disable fork;
        check(lock, "lock with the clocks in phase");
        fork
          @(negedge lock) dropped = 1'b1;
          #25000000;
        join_any
        disable fork;
        reg_read(3'd4, status);
        check(!dropped && !status[1], "no loss of lock over ten windows in phase");
      end
    join_any
    disable fork;
  endtask

  // Loop opened by hold, reference moved 0.2%
  task automatic run_offset();
    bit locked, rose = 1'b0;
    lock_from_reset(20.0, locked);
    reg_write(3'd0, 8'h15);
    reference_hz = ReferenceHz * 1.002;
    $display("  hold set, reference moved 0.2%% at %.2f us", now_us());
    fork
      @(negedge lock);
      #3000000;
    join_any
    disable fork;
    check(!lock, "lock drops within 3 us with the loop 0.2% off");
    fork
      @(posedge lock) rose = 1'b1;
      #12000000;
    join_any
    disable fork;
    check(!rose, "lock never returns over 12 us at 0.2% off");
  endtask

  real residual_hz = 0.0;

  task automatic run_band_edge();
    real target_hz;
    bit locked;
    if (!$value$plusargs("target_hz=%f", target_hz))
      $fatal(1, "band_edge needs +target_hz");
    reference_hz = target_hz / 32.0;
    fork
      begin
        wait (ctrl.state == StAcquire);
        residual_hz = `MODEL_FREQUENCY_HZ - target_hz;
      end
    join_none
    lock_from_reset(20.0, locked);
    $display("  band %0d chosen, %.1f MHz from the target with vtune at vt_hold", band, residual_hz / 1e6);
    if (locked) hold_lock(3.0, "lock holds for 3 us");
  endtask

  task automatic run_stopped_reference();
    bit locked;
    real stop_ps, drop_ps;
    logic [7:0] status;
    lock_from_reset(20.0, locked);
    @(posedge ref_in);
    reference_on = 1'b0;
    stop_ps = $realtime;
    $display("  reference stopped at %.2f us", now_us());
    fork
      @(negedge lock);
      #2000000;
    join_any
    disable fork;
    drop_ps = $realtime;
    $display("  lock low %.0f ns after the last reference edge", (drop_ps - stop_ps) / 1e3);
    check(!lock && drop_ps - stop_ps < 500000.0, "lock drops within 500 ns with clk_logic stopped");
    #2000000;
    check(!lock, "lock stays low while the reference is stopped");
    reference_on = 1'b1;
    #1000000;
    reg_read(3'd7, status);
    check(status[2], "sticky reference-stopped flag set");
    reg_read(3'd4, status);
    check(status[1], "sticky loss of lock set");
    relock("the reference's return");
  endtask

  task automatic run_drift(input real vdd_start, input real temp_start, input real vdd_end, input real temp_end);
    real target_hz;
    bit locked, dropped = 1'b0, railed = 1'b0;
    if ($value$plusargs("target_hz=%f", target_hz))
      reference_hz = target_hz / 32.0;
    `MODEL_VDD_V   = vdd_start;
    `MODEL_TEMP_C  = temp_start;
    lock_from_reset(20.0, locked);
    $display("  calibrated at %.2f V %.0f C for %.4f GHz, band %0d, vtune %.3f V",
             vdd_start, temp_start, 32.0 * reference_hz / 1e9, band, `MODEL_VTUNE_V);
    fork
      begin
        for (int step = 1; step <= 100; step++) begin
          #100000;
          `MODEL_VDD_V  = vdd_start + (vdd_end - vdd_start) * step / 100.0;
          `MODEL_TEMP_C = temp_start + (temp_end - temp_start) * step / 100.0;
        end
        #3000000;
      end
      forever begin
        @(negedge lock);
        if (!dropped)
          $display("  lock dropped at %.3f V %.0f C, vtune %.3f V", `MODEL_VDD_V, `MODEL_TEMP_C, `MODEL_VTUNE_V);
        dropped = 1'b1;
      end
      forever begin
        @(posedge vt_low or posedge vt_high);
        if (!railed)
          $display("  vt_low %b, vt_high %b at %.3f V %.0f C", vt_low, vt_high, `MODEL_VDD_V, `MODEL_TEMP_C);
        railed = 1'b1;
      end
    join_any
    disable fork;
    $display("  at %.2f V %.0f C, vtune %.3f V, lock %b", `MODEL_VDD_V, `MODEL_TEMP_C, `MODEL_VTUNE_V, lock);
    check(locked && !dropped && lock, "lock held through the drift");
    check(!railed, "vtune stayed inside vt_low and vt_high");
  endtask

  // Case selection
  initial begin
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "no +case given");
    void'($value$plusargs("seed=%d", seed));
    $display("case %s", case_name);

    if (case_name == "cold_start")
      run_cold_start();
    else if (case_name == "no_amplitude")
      run_no_amplitude();
    else if (case_name == "target_above")
      run_target_outside(1.15, 4'd0);
    else if (case_name == "target_below")
      run_target_outside(0.85, 4'd15);
    else if (case_name == "no_lock")
      run_no_lock();
    else if (case_name == "loss_and_recovery")
      run_loss_and_recovery();
    else if (case_name == "hold")
      run_hold();
    else if (case_name == "power_down")
      run_power_down();
    else if (case_name == "manual")
      run_manual();
    else if (case_name == "manual_during_calibration")
      run_manual_during_calibration();
    else if (case_name == "recal")
      run_recal();
    else if (case_name == "hold_during_calibration")
      run_hold_during_calibration();
    else if (case_name == "stopped_feedback")
      run_stopped_feedback();
    else if (case_name == "in_phase")
      run_in_phase();
    else if (case_name == "offset")
      run_offset();
    else if (case_name == "band_edge")
      run_band_edge();
    else if (case_name == "stopped_reference")
      run_stopped_reference();
    else if (case_name == "drift_cold_to_hot")
      run_drift(1.89, -40.0, 1.71, 125.0);
    else if (case_name == "drift_hot_to_cold")
      run_drift(1.71, 125.0, 1.89, -40.0);
    else
      $fatal(1, "unknown case %s", case_name);

    $display("case %s checks = %0d failures = %0d", case_name, checks, failures);
    $finish;
  end

  // Stop a case that hangs
  initial begin
    #150000000;
    $display("  FAIL  case did not finish in 150 us");
    $display("case %s checks = %0d failures = %0d", case_name, checks + 1, failures + 1);
    $finish;
  end

endmodule
