`timescale 1ps/1fs

// cp_trim on a count whose rate at tap 2 exceeds that at tap 1 by a chosen difference

module tb_cp_trim;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        run = 1'b0;
  logic [15:0] count = '0;
  logic [15:0] constant = 16'd2500;
  logic [4:0]  trim;
  logic [1:0]  tap;
  logic [15:0] difference;
  logic        done;

  real rate_low = 1.0;
  real rate_high = 1.0;
  real edges = 0.0;

  cp_trim #(.SETTLE_CYCLES(16)) dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .run        (run),
    .fdiv_count (count),
    .constant   (constant),
    .trim       (trim),
    .tap        (tap),
    .difference (difference),
    .done       (done)
  );

  always #2000 clk = !clk;

  always @(posedge clk) begin
    edges = edges + (tap == 2'd2 ? rate_high : rate_low);
    count <= 16'($rtoi(edges));
  end

  task automatic trim_for(input real low, input real high, input int numerator);
    rate_low = low;
    rate_high = high;
    constant = 16'(numerator);
    @(negedge clk) run = 1'b1;
    wait (done);
    @(negedge clk) run = 1'b0;
    @(negedge clk);
    $display("trim %0d %0d %0d %0d", $rtoi($floor((high - low) * 2048.0 + 0.5)), numerator, difference, trim);
  endtask

  initial begin
    #5000 rst_n = 1'b1;
    repeat (2) @(negedge clk);
    trim_for(1.0, 1.0 + 132.0 / 2048, 2500);
    trim_for(1.0, 1.0 + 128.0 / 2048, 2500);
    trim_for(1.0, 1.0 + 129.0 / 2048, 2500);
    trim_for(0.9, 0.9 + 80.0 / 2048, 2500);
    trim_for(1.0, 1.0 + 78.0 / 2048, 2500);
    trim_for(1.0, 1.0 + 320.0 / 2048, 2500);
    trim_for(1.0, 1.0 + 100.0 / 2048, 2000);
    trim_for(1.0, 1.0, 2500);
    trim_for(1.0, 1.0 - 100.0 / 2048, 2500);
    $finish;
  end

endmodule
