// mash3 testbench for Icarus: prints the ratio after every clock edge
`timescale 1ns / 1ps

module tb_mash3;

  parameter int N_INT  = 16;
  parameter int N_FRAC = 5592405;
  parameter int CYCLES = 4096;
  parameter int HOLD_CYCLES = 8;
  parameter int AFTER_HOLD = 64;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       hold = 1'b0;
  logic [4:0] ratio;

  mash3 dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .hold   (hold),
    .n_int  (5'(N_INT)),
    .n_frac (24'(N_FRAC)),
    .ratio  (ratio)
  );

  always #2 clk = ~clk;

  initial begin
    rst_n = 1'b0;
    #1 $display("reset %0d", ratio);
    #2.5 rst_n = 1'b1;

    // free run from reset
    repeat (CYCLES) begin
      @(posedge clk) #1;
      $display("run %0d", ratio);
    end

    // hold, then restart
    @(negedge clk) hold = 1'b1;
    repeat (HOLD_CYCLES) begin
      @(posedge clk) #1;
      $display("hold %0d", ratio);
    end
    @(negedge clk) hold = 1'b0;
    repeat (AFTER_HOLD) begin
      @(posedge clk) #1;
      $display("restart %0d", ratio);
    end

    $finish;
  end

endmodule
