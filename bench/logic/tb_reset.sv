// Reset test of reuna_ctrl

`timescale 1ps / 1fs

module tb_reset;

  logic       clk_logic = 1'b0;
  logic       rst_n = 1'b1;
  logic       fb = 1'b0;
  logic       amp_ok = 1'b0, in_window = 1'b0, vt_low = 1'b0, vt_high = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       en, cal, hold, lock;
  logic [3:0] band;
  logic [4:0] bias;
  logic [1:0] icp;

  int unknowns = 0;
  bit clocks_on = 1'b0;

  reuna_ctrl dut (.*);

  always begin
    #6400;
    if (clocks_on) clk_logic = ~clk_logic;
  end

  always begin
    #3200;
    if (clocks_on) fb = ~fb;
  end

  // Count unknown output bits, reading every register address
  task automatic check(input string point);
    int found = 0;
    logic [2:0] saved = reg_addr;
    logic [17:0] controls;
    controls = {en, band, bias, icp, cal, hold, lock};
    for (int i = 0; i < $bits(controls); i++)
      if (controls[i] !== 1'b0 && controls[i] !== 1'b1) found++;
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1;
      for (int i = 0; i < 8; i++)
        if (reg_rdata[i] !== 1'b0 && reg_rdata[i] !== 1'b1) found++;
    end
    reg_addr = saved;
    #1;
    $display("reset check %-28s unknown bits %0d", point, found);
    unknowns += found;
  endtask

  initial begin
    // Assert reset with no clock running
    #1000 rst_n = 1'b0;
    #1000 check("asserted, no clock");

    // Clock once in reset
    clocks_on = 1'b1;
    @(posedge clk_logic) #100;
    check("asserted, first clock");
    repeat (4) @(posedge clk_logic);
    #100 check("asserted, five clocks");

    // Release between clock edges
    @(negedge clk_logic) rst_n = 1'b1;
    @(posedge clk_logic) #100;
    check("released, first clock");
    repeat (3) @(posedge clk_logic);
    #100 check("released, four clocks");
    repeat (100) @(posedge clk_logic);
    #100 check("released, 104 clocks");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
