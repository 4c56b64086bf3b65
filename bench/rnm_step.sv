// Reuna phase step on the models
`timescale 1ns/1fs

module rnm_step;

  localparam real Period = 6.4;
  localparam int SettleEdges = 4;
  localparam int LeadEdges = 4;

  logic ref_in = 0;
  logic run_reference = 0;
  logic [3:0] band;
  logic [4:0] bias;
  logic [1:0] icp;
  logic cal = 0;
  logic hold = 1;
  logic en = 1;
  logic clk_p, clk_n, clk_logic, fb, amp_ok, in_window, vt_low, vt_high;

  int band_code;
  int bias_code;
  int icp_code;
  int cycles;
  real step_ps;
  real rise_ps;
  string edges_path;
  int edges_file;
  real first_reference;
  real stop_at;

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

  // take the preset codes
  initial begin
    if (!$value$plusargs("band=%d", band_code) || !$value$plusargs("bias=%d", bias_code)
        || !$value$plusargs("icp=%d", icp_code) || !$value$plusargs("cycles=%d", cycles)
        || !$value$plusargs("step_ps=%f", step_ps) || !$value$plusargs("rise_ps=%f", rise_ps)
        || !$value$plusargs("edges=%s", edges_path))
      $fatal(1, "rnm_step needs +band= +bias= +icp= +cycles= +step_ps= +rise_ps= +edges=");
    band = band_code[3:0];
    bias = bias_code[4:0];
    icp = icp_code[1:0];
    edges_file = $fopen(edges_path, "w");
    if (edges_file == 0) $fatal(1, "cannot write %s", edges_path);
  end

  // reference, started by the sequence below
  initial begin
    wait (run_reference);
    forever begin
      ref_in = 1;
      #(Period / 2.0);
      ref_in = 0;
      #(Period / 2.0);
    end
  end

  // write every edge in seconds
  // The time is copied first because Verilator 5.046 rounds $realtime to whole units inside a product.
  always @(posedge ref_in) begin : reference_edge
    real now;
    now = $realtime;
    $fwrite(edges_file, "ref %.15e\n", now * 1e-9);
  end

  always @(posedge fb) begin : feedback_edge
    real now;
    now = $realtime;
    $fwrite(edges_file, "fb %.15e\n", now * 1e-9);
  end

  // place the reference ahead of the open-loop feedback edges, then close the loop
  // A bench source crosses mid-supply half its rise time after its nominal edge, so the edge here comes that late.
  initial begin
    real last_edge;
    real feedback_period;
    wait (analog.running === 1'b1);
    #0.01;
    $display("oscillator running at %.1f ns, %.6f GHz, vtune %.4f V", $realtime, analog.frequency_hz / 1e9,
             analog.vtune_v);
    repeat (SettleEdges) @(posedge fb);
    last_edge = $realtime;
    @(posedge fb);
    feedback_period = $realtime - last_edge;
    first_reference = $realtime + LeadEdges * feedback_period - step_ps * 1e-3;
    #(first_reference + rise_ps * 0.5e-3 - 2.0 * Period - $realtime) run_reference = 1;
    #(1.5 * Period - rise_ps * 0.5e-3) hold = 0;
    $display("first counted reference edge at %.4f ns, pump released at %.4f ns", first_reference, $realtime);
    $fwrite(edges_file, "start %.15e\n", first_reference * 1e-9);
    stop_at = first_reference + (cycles + 0.5) * Period;
    #(stop_at - $realtime);
    $display("done after %0d reference cycles, vtune %.4f V, frequency %.6f GHz", cycles, analog.vtune_v,
             analog.frequency_hz / 1e9);
    $fclose(edges_file);
    $finish;
  end

endmodule
