// Reuna amplitude detector model
`timescale 1ns/1fs

module reuna_rnm_ampdet (
  input  logic clk,
  input  logic en,
  input  logic running,
  input  logic cal,
  input  logic hold,
  input  real  amplitude_v,
  output logic amp_ok
);
  import reuna_rnm_params::*;

  real threshold = value("amp_threshold_v");

  initial amp_ok = 0;

  // decide on the rising clock, cleared while disabled
  always @(posedge clk or negedge en)
    if (en !== 1'b1) amp_ok <= 0;
    else amp_ok <= amplitude_v >= threshold;

  // the running loop needs its amplitude
  always @(posedge clk)
    if (en === 1'b1 && running === 1'b1 && cal === 1'b0 && hold === 1'b0)
      assert (amplitude_v >= threshold)
      else $error("reuna_rnm: amplitude %.3f V under the %.3f V threshold with the loop closed", amplitude_v, threshold);

endmodule
