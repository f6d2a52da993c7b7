`timescale 1ps/1fs

// Lock detector on the phase count. Every 64 reference cycles the divider edge count less 64 is added
// to a running sum, which is the phase of fdiv against refclk in whole cycles, and the modulator keeps
// it within +-2 in lock. Lock is declared after 32 windows in a row within +-2, and while waiting a
// window outside clears the sum and the run. Once locked, a sum beyond +-4 reports loss of lock.

module lock_detect (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic [15:0]       fdiv_count,
  output logic              locked,
  output logic              lost,
  output logic signed [7:0] phase
);

  localparam logic [15:0] WINDOW_CYCLES = 16'd64;
  localparam logic [5:0]  LOCK_WINDOWS  = 6'd32;

  logic [15:0]        timer, start_count;
  logic [5:0]         good_windows;
  logic signed [15:0] error, sum;
  logic               within_lock, beyond_loss;

  assign error       = $signed(fdiv_count - start_count - WINDOW_CYCLES);
  assign sum         = 16'(phase) + error;
  assign within_lock = sum >= -16'sd2 && sum <= 16'sd2;
  assign beyond_loss = sum < -16'sd4 || sum > 16'sd4;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer        <= '0;
      start_count  <= '0;
      good_windows <= '0;
      phase        <= '0;
      locked       <= 1'b0;
      lost         <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (!run) begin
        timer        <= '0;
        start_count  <= fdiv_count;
        good_windows <= '0;
        phase        <= '0;
        locked       <= 1'b0;
      end else begin
        timer <= timer + 16'd1;
        if (timer == WINDOW_CYCLES - 16'd1) begin
          timer       <= '0;
          start_count <= fdiv_count;

          if (!locked) begin
            if (within_lock) begin
              phase        <= sum[7:0];
              good_windows <= good_windows + 6'd1;
              locked       <= good_windows == LOCK_WINDOWS - 6'd1;
            end else begin
              phase        <= '0;
              good_windows <= '0;
            end
          end else if (beyond_loss) begin
            phase        <= '0;
            good_windows <= '0;
            locked       <= 1'b0;
            lost         <= 1'b1;
          end else begin
            phase <= sum[7:0];
          end
        end
      end
    end
  end

endmodule
