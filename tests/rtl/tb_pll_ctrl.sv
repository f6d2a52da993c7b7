`timescale 1ps/1fs

// pll_ctrl around a behavioural oscillator under Icarus

module tb_pll_ctrl;

  localparam real REF_PS   = 4000.0;
  localparam real BASE_HZ  = 2.6e9;
  localparam real STEP     = 1.025;
  localparam real GAIN     = 0.8;
  localparam real TAU_PS   = 220000.0;
  localparam real MID_V    = 0.40;

  logic        refclk = 1'b0;
  logic        rst_n = 1'b0;
  logic        fdiv = 1'b0;
  logic [3:0]  addr = '0;
  logic [31:0] wdata = '0;
  logic        we = 1'b0;
  logic [31:0] rdata;
  logic [4:0]  band, trim, ratio;
  logic        hold, locked, cal_fail;
  logic [1:0]  tap;

  // oscillator knobs
  real gap_low_hz = 0.0;
  real gap_high_hz = 0.0;
  real closed_offset = 0.0;

  real vctl = MID_V;
  real vctl_target = MID_V;
  real vctl_time = 0.0;

  int failures = 0;

  pll_ctrl dut (.*);

  always #(REF_PS / 2) refclk = !refclk;

  function automatic real tap_volts(input logic [1:0] code);
    case (code)
      2'd0:    return 0.30;
      2'd1:    return MID_V - 0.04;
      2'd2:    return MID_V + 0.04;
      default: return 0.50;
    endcase
  endfunction

  // The gap knobs push every band that would cover the gap out of it, for the calibration failure.
  function automatic real frequency(input int code, input real volts);
    real f, low, high;
    f = BASE_HZ * STEP ** code * (1.0 + GAIN * (volts - MID_V));
    low = BASE_HZ * STEP ** code * (1.0 + GAIN * (0.30 - MID_V));
    high = BASE_HZ * STEP ** code * (1.0 + GAIN * (0.50 - MID_V));
    if (gap_high_hz > 0.0 && high > gap_low_hz && low < gap_high_hz) begin
      if (low + high < gap_low_hz + gap_high_hz) f = f * gap_low_hz / high;
      else                                       f = f * gap_high_hz / low;
    end
    return f;
  endfunction

  function automatic real vctl_now();
    return vctl_target + (vctl - vctl_target) * $exp(-($realtime - vctl_time) / TAU_PS);
  endfunction

  always @(tap) begin
    vctl = vctl_now();
    vctl_time = $realtime;
    vctl_target = tap_volts(tap);
  end

  // divider: whole oscillator periods while held, an ideal loop when closed
  initial begin
    real period;
    #1500;
    forever begin
      if (hold) period = ratio * 1.0e12 / frequency(band, vctl_now());
      else      period = REF_PS * (1.0 + closed_offset);
      #(period / 2) fdiv = 1'b1;
      #(period / 2) fdiv = 1'b0;
    end
  end

  task automatic write(input logic [3:0] address, input logic [31:0] value);
    @(negedge refclk);
    addr = address;
    wdata = value;
    we = 1'b1;
    @(negedge refclk);
    we = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [31:0] value);
    @(negedge refclk);
    addr = address;
    @(negedge refclk);
    value = rdata;
  endtask

  task automatic check(input string name, input bit ok);
    $display("%s %s", ok ? "pass" : "FAIL", name);
    if (!ok) failures++;
  endtask

  // margin in counts of a band at the two window ends for a channel
  function automatic real low_margin(input int code, input real channel);
    return 256.0 - 256.0 * frequency(code, 0.30) / (channel * 250.0e6);
  endfunction

  function automatic real high_margin(input int code, input real channel);
    return 256.0 * frequency(code, 0.50) / (channel * 250.0e6) - 256.0;
  endfunction

  task automatic calibrate(input real channel, input int limit_cycles);
    int n_int, n_frac;
    n_int = int'($floor(channel));
    n_frac = int'((channel - n_int) * 16777216.0);
    write(4'd1, {3'd0, 5'(n_int), 24'(n_frac)});
    repeat (4) @(posedge refclk);
    check($sformatf("channel %.4f accepted", channel), dut.state == 3'd1);
    repeat (limit_cycles) begin
      @(posedge refclk);
      if (dut.state >= 3'd3) break;
    end
  endtask

  task automatic search_case(input real channel);
    real low, high, centre, other_centre;
    int code;
    calibrate(channel, 40000);
    code = band;
    low = low_margin(code, channel);
    high = high_margin(code, channel);
    centre = (low - high) < 0.0 ? high - low : low - high;
    check($sformatf("search %.4f band %0d margins %.2f %.2f", channel, code, low, high),
          !cal_fail && low >= 1.0 && high >= 1.0);
    for (int other = code - 1; other <= code + 1; other += 2) begin
      if (other >= 0 && other <= 31 && low_margin(other, channel) >= 2.0 && high_margin(other, channel) >= 2.0) begin
        other_centre = low_margin(other, channel) - high_margin(other, channel);
        if (other_centre < 0.0) other_centre = -other_centre;
        check($sformatf("centre %.4f band %0d against %0d", channel, code, other), centre <= other_centre + 2.0);
      end
    end
  endtask

  initial begin
    logic [31:0] value;
    int expected_trim;
    real difference;

    // reset
    #10000 rst_n = 1'b1;
    repeat (4) @(posedge refclk);
    write(4'd0, 32'h0013_1001);

    // band search over the channel range
    for (real channel = 12.8; channel <= 19.2; channel += 0.37) search_case(channel);
    search_case(19.2);

    // trim from the count difference, checked against the gain of the band that was kept
    calibrate(16.0 + 1.0 / 3.0, 40000);
    wait (dut.state == 3'd5);
    difference = 2048.0 * (frequency(band, MID_V + 0.04) - frequency(band, MID_V - 0.04))
               / ((16.0 + 1.0 / 3.0) * 250.0e6);
    expected_trim = int'(2500.0 / difference);
    if (expected_trim < 8) expected_trim = 8;
    if (expected_trim > 31) expected_trim = 31;
    read(4'd4, value);
    check($sformatf("trim %0d expected %0d difference %0d expected %.1f", trim, expected_trim, value[15:0], difference),
          (trim == expected_trim || trim == expected_trim + 1 || trim == expected_trim - 1)
          && value[15:0] >= int'(difference) - 1 && value[15:0] <= int'(difference) + 2);

    // lock on the ideal loop, then loss with the loop 0.3% off
    repeat (64 * 40) @(posedge refclk);
    check("locked on the ideal loop", locked && dut.state == 3'd6);
    closed_offset = 0.003;
    repeat (64 * 40) @(posedge refclk);
    check("lock lost 0.3% off", !locked);
    closed_offset = 0.0;

    // a channel with no band
    gap_low_hz = 0.99 * 16.25 * 250.0e6;
    gap_high_hz = 1.01 * 16.25 * 250.0e6;
    calibrate(16.25, 40000);
    repeat (100) @(posedge refclk);
    check("cal_fail on a gap", cal_fail && dut.state == 3'd7 && hold);
    repeat (5000) @(posedge refclk);
    check("holds after cal_fail", cal_fail && dut.state == 3'd7 && hold);

    $display("failures %0d", failures);
    $finish;
  end

endmodule
