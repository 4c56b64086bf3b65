// Reuna output buffer model
`timescale 1ns/1fs

module reuna_rnm_cml_buf (
  input  logic en,
  input  logic running,
  input  int   cycle_count,
  input  real  frequency_hz,
  input  bit   park,
  output logic clk_p,
  output logic clk_n
);

  localparam int STRIDE = 16;

  initial begin
    clk_p = 1;
    clk_n = 1;
  end

  // Run STRIDE cycles at the present frequency from each count the oscillator reports, so the outputs
  // line up with its phase once a feedback half period. With the tail off both outputs pull high.
  always begin
    wait (en === 1'b1 && running === 1'b1 && !park);
    fork
      forever begin : burst
        bit finished;
        finished = 0;
        fork
          begin
            repeat (STRIDE) begin
              clk_p = 1;
              clk_n = 0;
              #(0.5e9 / frequency_hz);
              clk_p = 0;
              clk_n = 1;
              #(0.5e9 / frequency_hz);
            end
            finished = 1;
          end
          @(cycle_count);
        join_any
        disable fork;
        if (finished) @(cycle_count);
      end
      wait (!(en === 1'b1 && running === 1'b1 && !park));
    join_any
    disable fork;
    clk_p = 1;
    clk_n = 1;
  end

endmodule
