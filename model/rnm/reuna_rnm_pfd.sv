// Reuna phase-frequency detector model
`timescale 1ns/1fs

module reuna_rnm_pfd (
  input  logic ref_in,
  input  logic fb,
  output logic up,
  output logic dn,
  output logic in_window,
  output real  phase_error_s
);
  import reuna_rnm_params::*;

  real reset_ns = value("pfd_reset_s") * 1e9;
  real window_ns = value("pfd_window_s") * 1e9;
  real offset_ns = value("pfd_offset_s") * 1e9;
  real period_ns;
  real reference_ns;
  real feedback_ns;
  logic fb_close;
  logic ref_close;

  initial begin
    up = 0;
    dn = 0;
    in_window = 0;
    fb_close = 0;
    ref_close = 0;
    phase_error_s = 0.0;
    period_ns = 6.4;
    reference_ns = -1e9;
    feedback_ns = -1e9;
  end

  // set on each input edge, the later side delayed by the static offset
  always @(posedge ref_in) begin
    if (reference_ns > 0.0) period_ns = $realtime - reference_ns;
    reference_ns = $realtime;
    pair();
    if (offset_ns > 0.0) #(offset_ns);
    up = 1;
  end

  always @(posedge fb) begin
    feedback_ns = $realtime;
    pair();
    if (offset_ns < 0.0) #(-offset_ns);
    dn = 1;
  end

  // clear both after the reset path delay
  always @(up or dn)
    if (up && dn) begin
      #(reset_ns);
      up = 0;
      dn = 0;
    end

  // sample each input a window after the other's edge
  always @(posedge ref_in) begin
    #(window_ns);
    fb_close = fb;
    in_window = fb_close & ref_close;
  end

  always @(posedge fb) begin
    #(window_ns);
    ref_close = ref_in;
    in_window = fb_close & ref_close;
  end

  // error of the latest feedback edge against the nearest reference edge
  task automatic pair();
    real error_ns;
    error_ns = feedback_ns - reference_ns;
    if (error_ns < 0.5 * period_ns && error_ns > -0.5 * period_ns) phase_error_s = error_ns * 1e-9;
  endtask

endmodule
