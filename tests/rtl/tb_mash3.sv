`timescale 1ps/1fs

// mash3 testbench for Icarus, printing the ratio after every clock edge

module tb_mash3;

  parameter int N_INT  = 16;
  parameter int N_FRAC = 5592405;
  parameter int NEXT_INT  = 17;
  parameter int NEXT_FRAC = 4194304;
  parameter int CYCLES = 4096;
  parameter int HOLD_CYCLES = 8;
  parameter int AFTER_HOLD = 64;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        hold = 1'b0;
  logic        request = 1'b0;
  logic [4:0]  n_int = 5'(N_INT);
  logic [23:0] n_frac = 24'(N_FRAC);
  logic        ack, hold_ack;
  logic [4:0]  ratio;

  mash3 #(
    .RESET_N_INT  (5'(N_INT)),
    .RESET_N_FRAC (24'(N_FRAC))
  ) dut (
    .clk             (clk),
    .rst_n           (rst_n),
    .hold            (hold),
    .channel_request (request),
    .n_int           (n_int),
    .n_frac          (n_frac),
    .channel_ack     (ack),
    .hold_ack        (hold_ack),
    .ratio           (ratio)
  );

  always #2000 clk = ~clk;

  initial begin
    rst_n = 1'b0;
    #1000 $display("reset %0d", ratio);
    #2500 rst_n = 1'b1;

    // free run from reset
    repeat (CYCLES) begin
      @(posedge clk) #1000;
      $display("run %0d", ratio);
    end

    // hold, then restart
    @(negedge clk) hold = 1'b1;
    repeat (HOLD_CYCLES) begin
      @(posedge clk) #1000;
      $display("hold %0d", ratio);
    end
    @(negedge clk) hold = 1'b0;
    repeat (AFTER_HOLD) begin
      @(posedge clk) #1000;
      $display("restart %0d", ratio);
    end

    // new channel word through the handshake while held
    @(negedge clk) hold = 1'b1;
    repeat (4) @(posedge clk);
    #1500;
    n_int = 5'(NEXT_INT);
    n_frac = 24'(NEXT_FRAC);
    request = !request;
    repeat (8) begin
      @(posedge clk) #1000;
      $display("ack %0d", ack == request);
    end
    @(negedge clk) hold = 1'b0;
    repeat (AFTER_HOLD) begin
      @(posedge clk) #1000;
      $display("switch %0d", ratio);
    end

    $finish;
  end

endmodule
