`timescale 1ps/1fs

// lock_detect driven with a count that gains a chosen error in chosen windows

module tb_lock_detect;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              run = 1'b0;
  logic [15:0]       count = '0;
  logic              locked, lost;
  logic signed [7:0] phase;
  int                extra = 0;
  int                windows = 0;
  int                losses = 0;

  lock_detect dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .run        (run),
    .fdiv_count (count),
    .locked     (locked),
    .lost       (lost),
    .phase      (phase)
  );

  always #2000 clk = !clk;

  // one divider edge a cycle, and the extra edges in one step at the middle of the next window
  always @(posedge clk) begin
    count <= count + 16'd1;
    if (lost) losses++;
  end

  task automatic window(input int error);
    repeat (32) @(negedge clk);
    count = count + 16'(error);
    repeat (32) @(negedge clk);
    windows++;
  endtask

  task automatic report(input string name);
    @(negedge clk);
    @(negedge clk);
    $display("%s locked %0d lost %0d phase %0d", name, locked, losses, phase);
  endtask

  initial begin
    #5000 rst_n = 1'b1;
    @(negedge clk);
    run = 1'b1;

    // lock after 32 windows and not before
    repeat (31) window(0);
    report("after_31");
    window(0);
    report("after_32");

    // loss beyond +4 only
    window(3);
    window(1);
    report("sum_4");
    window(1);
    report("sum_5");

    // while waiting, a window beyond +-2 restarts the run
    repeat (5) window(0);
    window(-3);
    repeat (31) window(0);
    report("restart_31");
    window(0);
    report("restart_32");

    // loss below -4
    window(-4);
    report("sum_minus_4");
    window(-1);
    report("sum_minus_5");

    // +2 then -2 stays within the lock band
    window(2);
    window(-2);
    repeat (30) window(0);
    report("wander_32");

    // run low clears everything
    run = 1'b0;
    report("stopped");
    $finish;
  end

endmodule
