`timescale 1ps/1fs

// Loop model with static codes. Before the model's first divider edge the modulator takes its channel
// word and restarts from hold on edges of its own, so that its first ratio in the loop is the first of
// its sequence. The reference starts from a chosen instant.
module static_top;

  logic       refclk = 1'b0;
  logic       fdiv;
  logic       mash_clock;
  logic       early_clock = 1'b0;
  logic       rst_n;
  logic       modulator_hold = 1'b1;
  logic       channel_request = 1'b0;
  logic       channel_ack;
  logic [4:0] band, trim, ratio;
  logic [1:0] tap = 2'd0;
  logic       hold = 1'b0;
  logic [4:0] n_int;
  logic [23:0] n_frac;

  int  band_code, trim_code, integer_part, fraction_word, cycles;
  real first_ref_s, ref_period_s;

  assign mash_clock = fdiv | early_clock;

  pll_analog analog (
    .refclk(refclk), .band(band), .trim(trim), .hold(hold), .tap(tap), .ratio(ratio), .fdiv(fdiv)
  );

  mash3 modulator (
    .clk(mash_clock), .rst_n(rst_n), .hold(modulator_hold), .channel_request(channel_request),
    .n_int(n_int), .n_frac(n_frac), .channel_ack(channel_ack), .ratio(ratio)
  );

  initial begin
    if (!$value$plusargs("band=%d", band_code) || !$value$plusargs("trim=%d", trim_code)
        || !$value$plusargs("n_int=%d", integer_part) || !$value$plusargs("n_frac=%d", fraction_word)
        || !$value$plusargs("first_ref_s=%f", first_ref_s) || !$value$plusargs("ref_period_s=%f", ref_period_s)
        || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "static_top: needs +band +trim +n_int +n_frac +first_ref_s +ref_period_s +cycles");
    if (band_code < 0 || band_code > 31 || trim_code < 8 || trim_code > 31 || integer_part < 8
        || integer_part > 31 || fraction_word < 0 || fraction_word >= (1 << 24) || cycles < 1)
      $fatal(1, "static_top: a code or the channel word is out of range");
    band = band_code[4:0];
    trim = trim_code[4:0];
    n_int = integer_part[4:0];
    n_frac = fraction_word[23:0];

    // channel word in, hold, then release: two edges to synchronize each, one to copy the word
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    channel_request = 1'b1;
    repeat (4) early_edge();
    modulator_hold = 1'b0;
    repeat (3) early_edge();
    if (channel_ack !== 1'b1 || ratio !== n_int + 5'(0)) $fatal(1, "static_top: the modulator did not take its word");
  end

  task automatic early_edge();
    #50 early_clock = 1'b1;
    #50 early_clock = 1'b0;
  endtask

  // reference
  initial begin
    /* verilator lint_off ZERODLY */
    #(first_ref_s * 1e12);
    repeat (cycles) begin
      refclk = 1'b1;
      #(ref_period_s * 1e12 / 2.0);
      refclk = 1'b0;
      #(ref_period_s * 1e12 / 2.0);
    end
    /* verilator lint_on ZERODLY */
    $finish;
  end

endmodule
