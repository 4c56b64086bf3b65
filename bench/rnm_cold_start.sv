// Reuna cold start on the models
`timescale 1ns/1fs

module rnm_cold_start;

  localparam real HalfPeriod = 3.2;
  localparam real ReleaseAt = 100.0;
  localparam real Limit = 40000.0;
  localparam real ErrorLimit = 50e-12;

  logic ref_in = 0;
  logic rst_n;
  logic [2:0] reg_addr = 3'd4;
  logic [7:0] reg_wdata = 8'd0;
  logic reg_we = 0;
  logic [7:0] reg_rdata;
  logic en, cal, hold, lock;
  logic [3:0] band;
  logic [4:0] bias;
  logic [1:0] icp;
  logic clk_p, clk_n, clk_logic, fb, amp_ok, in_window, vt_low, vt_high;
  int unknowns = 0;

  reuna_ctrl ctrl (
    .clk_logic(clk_logic),
    .rst_n(rst_n),
    .fb(fb),
    .amp_ok(amp_ok),
    .in_window(in_window),
    .vt_low(vt_low),
    .vt_high(vt_high),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata(reg_rdata),
    .en(en),
    .band(band),
    .bias(bias),
    .icp(icp),
    .cal(cal),
    .hold(hold),
    .lock(lock)
  );

  reuna_rnm analog (
    .ref_in(ref_in),
    .band(band),
    .bias(bias),
    .icp(icp),
    .cal(cal),
    .hold(hold),
    .en(en),
    .clk_p(clk_p),
    .clk_n(clk_n),
    .clk_logic(clk_logic),
    .fb(fb),
    .amp_ok(amp_ok),
    .in_window(in_window),
    .vt_low(vt_low),
    .vt_high(vt_high)
  );

  // reference
  always #(HalfPeriod) ref_in = ~ref_in;

  // no unknown controller output after reset
  always @(posedge clk_logic)
    if ($realtime > ReleaseAt && (^{reg_rdata, en, band, bias, icp, cal, hold, lock}) === 1'bx) begin
      unknowns++;
      $display("unknown output at %.1f ns: en %b band %b bias %b icp %b cal %b hold %b lock %b status %b",
               $realtime, en, band, bias, icp, cal, hold, lock, reg_rdata);
    end

  // report progress every microsecond
  initial begin
    #(ReleaseAt);
    forever begin
      #1000.0;
      $display("progress %.0f us: en %b band %0d bias %0d cal %b hold %b amp_ok %b vtune %.4f V frequency %.4f GHz error %.1f ps",
               ($realtime - ReleaseAt) / 1000.0, en, band, bias, cal, hold, amp_ok, analog.vtune_v,
               analog.frequency_hz / 1e9, analog.phase_error_s * 1e12);
    end
  end

  // release reset, then wait for the lock flag
  initial begin
    real locked_at;
    real error_s;
    rst_n = 0;
    #(ReleaseAt) rst_n = 1;
    $display("reset released at %.1f ns", $realtime);
    fork
      @(posedge lock);
      #(Limit);
    join_any
    disable fork;
    if (lock !== 1'b1) begin
      $display("result no_lock status %0d band %0d bias %0d unknowns %0d", reg_rdata, band, bias, unknowns);
      $fatal(1, "no lock flag within %.0f us of reset release", Limit / 1000.0);
    end
    locked_at = $realtime - ReleaseAt;
    error_s = analog.phase_error_s;
    #1;
    $display("result cold_start_us %.4f phase_error_ps %.2f status %0d band %0d bias %0d unknowns %0d",
             locked_at / 1000.0, error_s * 1e12, reg_rdata, band, bias, unknowns);
    $finish;
  end

endmodule
