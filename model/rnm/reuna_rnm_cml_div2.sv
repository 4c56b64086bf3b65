// Reuna CML divide-by-two model
`timescale 1ns/1fs

module reuna_rnm_cml_div2 (
  input  logic en,
  input  int   cycle_count,
  output int   d2_count
);

  initial d2_count = 0;

  // count halved cycles
  // d2 is carried as a count of its cycles, since no pin shows it and its 2.5 GHz edges would dominate the run time.
  always @(cycle_count)
    if (en === 1'b1) d2_count = cycle_count / 2;

endmodule
