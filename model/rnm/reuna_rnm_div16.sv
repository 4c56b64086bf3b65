// Reuna divide-by-sixteen model
`timescale 1ns/1fs

module reuna_rnm_div16 (
  input  int   d2_count,
  input  bit   stop,
  output logic fb
);

  initial fb = 0;

  // toggle fb every eighth d2 cycle
  always @(d2_count)
    if (!stop) fb = d2_count[3];

endmodule
