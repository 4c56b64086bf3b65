// Feedback count windows

module reuna_window #(
  parameter int WIDTH  = 10,
  parameter int WINDOW = 192
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,            // already synchronised
  input  logic             restart,
  output logic             window_done,
  output logic [WIDTH-1:0] window_count,
  output logic signed [3:0] live_error,
  output logic signed [5:0] error_sum,
  output logic             no_feedback
);

  localparam logic [7:0] LastCycle = 8'(WINDOW - 1);

  logic [WIDTH-1:0]  binary;
  logic [WIDTH-1:0]  start;
  logic [WIDTH-1:0]  counted;
  logic [7:0]        elapsed;
  logic [7:0]        elapsed_next;
  logic signed [3:0] history [4];
  logic signed [WIDTH+1:0] drift;
  logic signed [3:0] drift_clamped;

  function automatic logic signed [3:0] clamp(input logic signed [WIDTH+1:0] value);
    if (value > 7)
      return 4'sd7;
    else if (value < -7)
      return -4'sd7;
    else
      return value[3:0];
  endfunction

  // Convert Gray to binary
  for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
    assign binary[i] = ^gray[WIDTH-1:i];
  end

  // Compare counted cycles with elapsed cycles
  assign counted       = binary - start;
  assign elapsed_next  = elapsed + 8'd1;
  assign drift         = $signed({2'b00, counted}) - $signed({{(WIDTH-6){1'b0}}, elapsed_next});
  assign drift_clamped = clamp(drift);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start        <= '0;
      elapsed      <= '0;
      window_done  <= 1'b0;
      window_count <= '0;
      live_error   <= '0;
      no_feedback  <= 1'b0;
      for (int i = 0; i < 4; i++)
        history[i] <= '0;
    end else begin
      window_done <= 1'b0;
      live_error  <= drift_clamped;

      // A stale zero count must not hold off lock after a restart, and a
      // stopped feedback still shows at once in live_error.
      if (restart) begin
        start       <= binary;
        elapsed     <= '0;
        live_error  <= '0;
        no_feedback <= 1'b0;
        for (int i = 0; i < 4; i++)
          history[i] <= '0;
      end else if (elapsed == LastCycle) begin
        start        <= binary;
        elapsed      <= '0;
        window_done  <= 1'b1;
        window_count <= counted;
        no_feedback  <= (counted == '0);
        history[0]   <= drift_clamped;
        for (int i = 1; i < 4; i++)
          history[i] <= history[i-1];
      end else begin
        elapsed <= elapsed_next;
      end
    end

  // Sum the last four window errors
  assign error_sum = {{2{history[0][3]}}, history[0]} + {{2{history[1][3]}}, history[1]}
                   + {{2{history[2][3]}}, history[2]} + {{2{history[3][3]}}, history[3]};

endmodule
