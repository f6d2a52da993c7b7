`timescale 1ps/1fs

// Third-order MASH 1-1-1 that dithers the divider ratio around n_int + n_frac / 2^24, within n_int - 3
// to n_int + 4. Each 24-bit accumulator adds the registered sum of the one before, so that a cycle holds
// one adder at band search's shortest fdiv cycle, and the first two carries are delayed by two and one
// cycles to keep the noise transfer at (1 - z^-1)^3. Reset and hold start the first accumulator two
// edges ahead, so the ratios are exactly those of the same MASH with its adders chained: its first
// accumulator starting with the LSB set and, on a fractional channel, adding one LFSR bit a cycle.
// The channel word arrives with a toggle request and is copied on one clk edge, and hold_ack returns the
// synchronized hold so that the sender can keep it up until it has been seen.

module mash3 #(
  parameter logic [4:0]  RESET_RATIO  = 5'd16,
  parameter logic [4:0]  RESET_N_INT  = 5'd16,
  parameter logic [23:0] RESET_N_FRAC = 24'd0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        hold,
  input  logic        channel_request,
  input  logic [4:0]  n_int,
  input  logic [23:0] n_frac,
  output logic        channel_ack,
  output logic        hold_ack,
  output logic [4:0]  ratio
);

  logic [1:0]  hold_sync, request_sync;
  logic        held;
  logic [4:0]  shadow_int;
  logic [23:0] shadow_frac;
  logic [24:0] frac_step, start_first;
  logic        fractional;

  logic [22:0] lfsr;
  logic        dither;
  logic [23:0] acc1, acc2, acc3;
  logic [23:0] acc1_next, acc2_next, acc3_next;
  logic        carry1_next, carry2_next, carry3_next;
  logic        carry1, carry2, carry3;
  logic        carry1_last, carry2_last, carry3_last;
  logic        carry1_prior, carry2_prior, carry3_prior;
  logic [4:0]  ratio_next;
  logic [25:0] start_second;
  logic        start_carry;

  localparam logic [24:0] RESET_STEP  = {1'b0, RESET_N_FRAC} + 25'd1;
  localparam logic [24:0] RESET_FIRST = |RESET_N_FRAC ? {1'b0, RESET_N_FRAC} + 25'd2 : 25'd1;
  localparam logic [25:0] RESET_SECOND = |RESET_N_FRAC ? {RESET_STEP, 1'b0} : {1'b0, RESET_N_FRAC, 1'b1};
  localparam logic RESET_START_CARRY = RESET_SECOND[25] | (RESET_SECOND[24] & !RESET_FIRST[24]);

  // hold and channel request from the refclk domain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold_sync    <= '0;
      request_sync <= '0;
    end else begin
      hold_sync    <= {hold_sync[0], hold};
      request_sync <= {request_sync[0], channel_request};
    end
  end

  assign held     = hold_sync[1];
  assign hold_ack = held;

  // The sender keeps n_int and n_frac still from the request toggle until the acknowledge returns,
  // so the whole word is copied on the one edge where the synchronized toggle differs. The dither's
  // enable, the word plus one and the start's first sum are decoded from the same word here, which
  // keeps every adder but the accumulators' own out of the fdiv cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shadow_int  <= RESET_N_INT;
      shadow_frac <= RESET_N_FRAC;
      frac_step   <= RESET_STEP;
      start_first <= RESET_FIRST;
      fractional  <= |RESET_N_FRAC;
      channel_ack <= 1'b0;
    end else if (request_sync[1] != channel_ack) begin
      shadow_int  <= n_int;
      shadow_frac <= n_frac;
      frac_step   <= {1'b0, n_frac} + 25'd1;
      start_first <= |n_frac ? {1'b0, n_frac} + 25'd2 : 25'd1;
      fractional  <= |n_frac;
      channel_ack <= request_sync[1];
    end
  end

  // one adder a stage
  assign dither = lfsr[0] & fractional;

  always_comb begin
    {carry1_next, acc1_next} = {1'b0, acc1} + (dither ? frac_step : {1'b0, shadow_frac});
    {carry2_next, acc2_next} = {1'b0, acc2} + {1'b0, acc1};
    {carry3_next, acc3_next} = {1'b0, acc3} + {1'b0, acc2};
  end

  // The chained first accumulator from 1 stands at start_first after one edge (the word, its LSB and
  // the LFSR's first bit, 1 on a fractional channel) and at start_second after two (the LFSR's second
  // bit is 0), and start_carry is its carry on the second edge.
  assign start_second = fractional ? {frac_step, 1'b0} : {1'b0, shadow_frac, 1'b1};
  assign start_carry  = start_second[25] | (start_second[24] & !start_first[24]);

  // noise-shaping sum on aligned carries, taken modulo 32 because the result is always 9 to 23
  always_comb begin
    ratio_next = shadow_int + {4'd0, carry1_prior} + {4'd0, carry2_last} - {4'd0, carry2_prior}
               + {4'd0, carry3} - {3'd0, carry3_last, 1'b0} + {4'd0, carry3_prior};
  end

  // Hold restarts the sequence from the reset state on its release, and meanwhile passes n_int through.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {carry1, carry1_last} <= {RESET_START_CARRY, RESET_FIRST[24]};
      {acc1, acc2} <= {RESET_SECOND[23:0], RESET_FIRST[23:0]};
      acc3 <= '0;
      {carry2, carry3, carry2_last, carry3_last, carry1_prior, carry2_prior, carry3_prior} <= '0;
      lfsr  <= 23'd4;
      ratio <= RESET_RATIO;
    end else if (held) begin
      {carry1, carry1_last} <= {start_carry, start_first[24]};
      {acc1, acc2} <= {start_second[23:0], start_first[23:0]};
      acc3 <= '0;
      {carry2, carry3, carry2_last, carry3_last, carry1_prior, carry2_prior, carry3_prior} <= '0;
      lfsr  <= 23'd4;
      ratio <= shadow_int;
    end else begin
      lfsr         <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      acc1         <= acc1_next;
      acc2         <= acc2_next;
      acc3         <= acc3_next;
      carry1       <= carry1_next;
      carry2       <= carry2_next;
      carry3       <= carry3_next;
      carry1_last  <= carry1;
      carry2_last  <= carry2;
      carry3_last  <= carry3;
      carry1_prior <= carry1_last;
      carry2_prior <= carry2_last;
      carry3_prior <= carry3_last;
      ratio        <= ratio_next;
    end
  end

endmodule
