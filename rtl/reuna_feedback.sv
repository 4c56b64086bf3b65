// Feedback clock domain

module reuna_feedback #(
  parameter int WIDTH = 10
) (
  input  logic             fb,
  input  logic             rst_n,
  input  logic             beat,            // toggles on every clk_logic edge
  output logic [WIDTH-1:0] gray,
  output logic             reference_lost
);

  localparam logic [3:0] QuietLimit = 4'd12;

  logic             rst_fb_n;
  logic             half;
  logic [WIDTH-1:0] count;
  logic [2:0]       beat_seen;
  logic [3:0]       quiet;
  logic [2:0]       alive;
  logic             beat_change;

  reuna_reset reset_fb (.clk(fb), .rst_n(rst_n), .rst_sync_n(rst_fb_n));

  // Count halved feedback cycles in Gray code
  always_ff @(posedge fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      half  <= 1'b0;
      count <= '0;
      gray  <= '0;
    end else begin
      half <= ~half;
      if (half) begin
        count <= count + 1'b1;
        gray  <= (count + 1'b1) ^ ((count + 1'b1) >> 1);
      end
    end

  // Watch for clk_logic edges
  // clk_logic stops with the reference, so only this domain can see that the
  // reference has gone. The flag is held for eight beats after it returns so
  // that the logic domain is sure to sample it.
  assign beat_change = beat_seen[2] ^ beat_seen[1];

  always_ff @(posedge fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      beat_seen      <= '0;
      quiet          <= '0;
      alive          <= '0;
      reference_lost <= 1'b0;
    end else begin
      beat_seen <= {beat_seen[1:0], beat};

      if (beat_change)
        quiet <= '0;
      else if (quiet != QuietLimit)
        quiet <= quiet + 1'b1;

      if (!reference_lost) begin
        alive <= '0;
        if (quiet == QuietLimit)
          reference_lost <= 1'b1;
      end else if (beat_change) begin
        alive <= alive + 1'b1;
        if (alive == 3'd7)
          reference_lost <= 1'b0;
      end
    end

endmodule
