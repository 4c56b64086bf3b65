// Reuna reference divider model
`timescale 1ns/1fs

module reuna_rnm_tspc_div2 (
  input  logic clk,
  output logic q
);

  initial q = 0;

  always @(posedge clk) q = ~q;

endmodule
