`timescale 1ps/1fs

// Loop model around either the control logic or static codes. With +logic the logic starts cold,
// takes the channel and the enable on its register bus, and the run ends a set time after lock or at
// a time limit. Without it the codes are static, and before the model's first divider edge the
// modulator takes its channel word and restarts from hold on clock edges of its own, so that its
// first ratio in the loop is the first of its sequence.

module loop_top;

  localparam real PS = 1e-12;

  logic        refclk = 1'b0;
  logic        fdiv;
  logic        rst_n = 1'b1;
  logic [4:0]  band, trim, ratio;
  logic [1:0]  tap;
  logic        hold;
  logic [4:0]  n_int;
  logic [23:0] n_frac;

  int  band_code, trim_code, integer_part, fraction_word, cycles;
  real first_ref_s, ref_period_s, after_lock_s, limit_s, enable_s, locked_s;
  bit  with_logic;

  // control logic and its bus
  logic [3:0]  addr = 4'd0;
  logic [31:0] wdata = 32'd0;
  logic        we = 1'b0;
  logic [31:0] rdata;
  logic [4:0]  logic_band, logic_trim, logic_ratio;
  logic [1:0]  logic_tap;
  logic        logic_hold, locked, cal_fail;

  pll_ctrl control (
    .refclk(refclk), .rst_n(rst_n), .fdiv(fdiv), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .band(logic_band), .trim(logic_trim), .hold(logic_hold), .tap(logic_tap), .ratio(logic_ratio),
    .locked(locked), .cal_fail(cal_fail)
  );

  // static codes and their own modulator
  logic       early_clock = 1'b0;
  logic       static_hold = 1'b1;
  logic       channel_request = 1'b0;
  logic       channel_ack, hold_ack;
  logic [4:0] static_ratio;

  mash3 modulator (
    .clk(fdiv | early_clock), .rst_n(rst_n), .hold(static_hold), .channel_request(channel_request),
    .n_int(n_int), .n_frac(n_frac), .channel_ack(channel_ack), .hold_ack(hold_ack), .ratio(static_ratio)
  );

  assign band  = with_logic ? logic_band  : band_code[4:0];
  assign trim  = with_logic ? logic_trim  : trim_code[4:0];
  assign hold  = with_logic ? logic_hold  : 1'b0;
  assign tap   = with_logic ? logic_tap   : 2'd0;
  assign ratio = with_logic ? logic_ratio : static_ratio;

  // The logic's outputs are defined from its first reference edge in reset, so the model sees the
  // reference only from the fourth edge on when it runs with the logic.
  logic model_ref_on = 1'b0;
  logic model_ref;

  assign model_ref = refclk & (model_ref_on | !with_logic);

  pll_analog analog (
    .refclk(model_ref), .band(band), .trim(trim), .hold(hold), .tap(tap), .ratio(ratio), .fdiv(fdiv)
  );

  // run settings
  initial begin
    with_logic = $test$plusargs("logic");
    if (!$value$plusargs("n_int=%d", integer_part) || !$value$plusargs("n_frac=%d", fraction_word)
        || !$value$plusargs("first_ref_s=%f", first_ref_s) || !$value$plusargs("ref_period_s=%f", ref_period_s))
      $fatal(1, "loop_top: needs +n_int +n_frac +first_ref_s +ref_period_s");
    if (integer_part < 8 || integer_part > 31 || fraction_word < 0 || fraction_word >= (1 << 24))
      $fatal(1, "loop_top: channel word out of range");
    n_int = integer_part[4:0];
    n_frac = fraction_word[23:0];
    if (with_logic) begin
      band_code = 0;
      trim_code = 8;
      if (!$value$plusargs("enable_s=%f", enable_s) || !$value$plusargs("after_lock_s=%f", after_lock_s)
          || !$value$plusargs("limit_s=%f", limit_s))
        $fatal(1, "loop_top: +logic needs +enable_s +after_lock_s +limit_s");
    end else begin
      if (!$value$plusargs("band=%d", band_code) || !$value$plusargs("trim=%d", trim_code)
          || !$value$plusargs("cycles=%d", cycles))
        $fatal(1, "loop_top: static codes need +band +trim +cycles");
      if (band_code < 0 || band_code > 31 || trim_code < 8 || trim_code > 31 || cycles < 1)
        $fatal(1, "loop_top: a static code is out of range");
    end

    // A falling edge, so that the asynchronous resets act in both simulators
    #10 rst_n = 1'b0;
    #90 rst_n = 1'b1;

    // static modulator: channel word in, hold, then release, two edges to synchronize each
    channel_request = 1'b1;
    repeat (4) early_edge();
    static_hold = 1'b0;
    repeat (3) early_edge();
    if (channel_ack !== 1'b1 || hold_ack !== 1'b0 || static_ratio !== n_int)
      $fatal(1, "loop_top: the modulator did not take its word and its release");
  end

  task automatic early_edge();
    #50 early_clock = 1'b1;
    #50 early_clock = 1'b0;
  endtask

  // reference
  initial begin
    #1;
    /* verilator lint_off ZERODLY */
    #(first_ref_s / PS - 1.0);
    forever begin
      refclk = 1'b1;
      #(ref_period_s / PS / 2.0);
      refclk = 1'b0;
      #(ref_period_s / PS / 4.0);
      model_ref_on = model_ref_on | ($realtime > first_ref_s / PS + 2.0 * ref_period_s / PS);
      #(ref_period_s / PS / 4.0);
    end
    /* verilator lint_on ZERODLY */
  end

  // end of a static run
  initial begin
    #1;
    if (!with_logic) begin
      /* verilator lint_off ZERODLY */
      #(first_ref_s / PS - 1.0 + (cycles - 0.5) * ref_period_s / PS);
      /* verilator lint_on ZERODLY */
      $finish;
    end
  end

  // cold start through the register bus
  task automatic write_register(input logic [3:0] where, input logic [31:0] value);
    @(negedge refclk);
    addr = where;
    wdata = value;
    we = 1'b1;
    @(negedge refclk);
    we = 1'b0;
  endtask

  initial begin
    #1;
    if (with_logic) begin
      /* verilator lint_off ZERODLY */
      #(enable_s / PS - 1.0 - 2.0 * ref_period_s / PS);
      /* verilator lint_on ZERODLY */
      write_register(4'd1, {3'd0, n_int, n_frac});
      write_register(4'd0, 32'd1);
      $display("enable_s %.12e", $realtime * 1.0 * PS);
    end
  end

  // outcome
  initial begin
    #1;
    if (with_logic) begin
      fork
        forever begin
          @(posedge locked);
          locked_s = $realtime;
          locked_s = locked_s * PS;
          $display("locked_s %.12e band %0d trim %0d vctl %.6f", locked_s, band, trim, analog.settled_vctl(locked_s));
        end
        forever begin
          @(negedge locked);
          $display("lock_lost_s %.12e", $realtime * 1.0 * PS);
        end
        forever begin
          @(posedge cal_fail);
          $display("cal_fail_s %.12e band %0d", $realtime * 1.0 * PS, band);
        end
      join_none
    end
  end

  initial begin
    #1;
    if (with_logic) begin
      /* verilator lint_off ZERODLY */
      fork
        begin
          wait (locked === 1'b1);
          #(after_lock_s / PS);
          $display("end_s %.12e locked %0d band %0d trim %0d vctl %.6f", $realtime * 1.0 * PS, locked, band, trim,
                   analog.settled_vctl($realtime * 1.0 * PS));
          @(negedge refclk);
          addr = 4'd2;
          repeat (2) @(negedge refclk);
          $display("status %h", rdata);
        end
        begin
          #(limit_s / PS - 1.0);
          $display("limit_s %.12e locked %0d cal_fail %0d band %0d trim %0d vctl %.6f", $realtime * 1.0 * PS,
                   locked, cal_fail, band, trim, analog.settled_vctl($realtime * 1.0 * PS));
        end
      join_any
      /* verilator lint_on ZERODLY */
      $finish;
    end
  end

endmodule
