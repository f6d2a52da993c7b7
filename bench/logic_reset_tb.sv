`timescale 1ps/1fs

// Reset test of pll_ctrl under Icarus, where every output bit must be 0 or 1

module logic_reset_tb;

  logic        refclk = 1'b0;
  logic        rst_n;
  logic        fdiv = 1'b0;
  logic        fdiv_on = 1'b0;
  logic [3:0]  addr = '0;
  logic [31:0] wdata = '0;
  logic        we = 1'b0;
  logic [31:0] rdata;
  logic [4:0]  band, trim, ratio;
  logic [1:0]  tap;
  logic        hold, locked, cal_fail;

  int unknowns = 0;
  int wrong = 0;

  pll_ctrl dut (.*);

  always #2000 refclk = !refclk;

  // a divider clock that is not locked to the reference
  always #1950 if (fdiv_on) fdiv = !fdiv;

  function automatic int unknown_bits(input logic [63:0] word);
    int count;
    count = 0;
    for (int k = 0; k < 64; k++) count += $isunknown(word[k]);
    return count;
  endfunction

  task automatic look(input string moment);
    int count;
    count = unknown_bits({rdata, band, trim, ratio, tap, hold, locked, cal_fail, 12'd0});
    unknowns += count;
    $display("%s: rdata %h band %0d trim %0d ratio %0d tap %0d hold %b locked %b cal_fail %b, %0d unknown",
             moment, rdata, band, trim, ratio, tap, hold, locked, cal_fail, count);
  endtask

  task automatic expect_reset_values(input string moment);
    bit same;
    same = rdata === 32'd0 && band === 5'd16 && trim === 5'd19 && ratio === 5'd16 && tap === 2'd1
           && hold === 1'b1 && locked === 1'b0 && cal_fail === 1'b0;
    if (!same) begin
      wrong++;
      $display("%s: reset values WRONG", moment);
    end
  endtask

  initial begin
    // reset with the divider stopped, as before the oscillator starts
    rst_n = 1'b0;
    #1;
    look("reset asserted");
    expect_reset_values("reset asserted");
    repeat (10) @(posedge refclk);
    #1;
    look("in reset, no fdiv");

    rst_n = 1'b1;
    repeat (10) @(posedge refclk);
    #1;
    look("released, no fdiv");

    fdiv_on = 1'b1;
    repeat (20) @(posedge refclk);
    #1;
    look("released, fdiv running");

    // reset again in the middle of a run
    addr = 4'd2;
    write_enable();
    repeat (200) @(posedge refclk);
    #700 rst_n = 1'b0;
    #1;
    look("reset during calibration");
    expect_reset_values("reset during calibration");
    repeat (5) @(posedge refclk);
    #700 rst_n = 1'b1;
    repeat (20) @(posedge refclk);
    #1;
    look("released again");

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_wrong_values = %0d", wrong);
    $finish;
  end

  task automatic write_enable();
    @(negedge refclk);
    addr = 4'd0;
    wdata = 32'h0013_1001;
    we = 1'b1;
    @(negedge refclk);
    we = 1'b0;
    addr = 4'd2;
  endtask

endmodule
