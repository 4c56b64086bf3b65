// Reuna bias model
`timescale 1ns/1fs

module reuna_rnm_bias (
  input  logic en,
  output logic ready
);
  import reuna_rnm_params::*;

  real settle_ns = value("bias_settle_s") * 1e9;

  initial ready = 0;

  // settle after enable, drop at once
  always begin
    wait (en === 1'b1);
    fork
      #(settle_ns) ready = 1;
      wait (en !== 1'b1);
    join_any
    disable fork;
    wait (en !== 1'b1);
    ready = 0;
  end

endmodule
