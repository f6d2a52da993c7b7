`timescale 1ps/1fs

// Self-checking bench of pll_ctrl closed around the loop model, one case a run (+case=NAME)

module logic_tb;

  localparam real PS     = 1e-12;
  localparam real REF_HZ = 250.0e6;
  localparam real REF_PS = 4000.0;
  localparam int  WINDOW = 64;

  localparam logic [3:0] CONTROL  = 4'd0;
  localparam logic [3:0] CHANNEL  = 4'd1;
  localparam logic [3:0] STATUS   = 4'd2;
  localparam logic [3:0] CONSTANT = 4'd3;
  localparam logic [3:0] MEASURE  = 4'd4;

  localparam logic [2:0] IDLE      = 3'd0;
  localparam logic [2:0] PRESET    = 3'd1;
  localparam logic [2:0] SEARCH    = 3'd2;
  localparam logic [2:0] TRIM      = 3'd3;
  localparam logic [2:0] LOCK_WAIT = 3'd5;
  localparam logic [2:0] LOCKED    = 3'd6;
  localparam logic [2:0] FAIL      = 3'd7;

  // the logic's settling wait after a tap change, and the cycles allowed from enable to lock
  localparam int SETTLE = 320;
  localparam int LOCK_LIMIT = 60000;

  // The sequencer fails 128 reference cycles after the last fdiv edge or the restart, and the edge
  // takes up to 6 more through the Gray synchronizer and the registered outputs.
  localparam int FDIV_TIMEOUT = 128;
  localparam int FDIV_LATENCY = 6;

  logic        refclk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fdiv;
  logic [3:0]  addr = '0;
  logic [31:0] wdata = '0;
  logic        we = 1'b0;
  logic [31:0] rdata;
  logic [4:0]  band, trim, ratio;
  logic [1:0]  tap;
  logic        hold, locked, cal_fail;

  // The restarts case clocks the logic's fdiv from the bench at a fixed cycle instead of the model's divider.
  bit   bench_clock = 1'b0;
  logic bench_fdiv = 1'b0;
  logic logic_fdiv;
  real  bench_fdiv_ps = 4800.0;
  int   stretch_ps = 0;

  // The fdiv cases stop the logic's fdiv while the model's divider runs on.
  bit   fdiv_stopped = 1'b0;

  assign logic_fdiv = fdiv_stopped ? 1'b0 : bench_clock ? bench_fdiv : fdiv;

  // The bench clock's edges sit half a picosecond off the reference's, so that no edges of the two
  // coincide. The case moves its phase by stretching one low half by stretch_ps.
  initial begin
    real low_ps;
    wait (bench_clock);
    /* verilator lint_off ZERODLY */
    #0.5;
    forever begin
      bench_fdiv = 1'b1;
      #(bench_fdiv_ps / 2.0);
      bench_fdiv = 1'b0;
      low_ps = bench_fdiv_ps / 2.0 + stretch_ps;
      stretch_ps = 0;
      #(low_ps);
    end
  end

  // The pump is held off while the oscillator is pinned. Pinned, vctl has no effect on fdiv, and left
  // to the pump it would run into a rail, where the model stops.
  logic        pump_off = 1'b0;

  pll_ctrl #(.SETTLE_CYCLES(SETTLE)) dut (
    .refclk   (refclk),
    .rst_n    (rst_n),
    .fdiv     (logic_fdiv),
    .addr     (addr),
    .wdata    (wdata),
    .we       (we),
    .rdata    (rdata),
    .band     (band),
    .trim     (trim),
    .hold     (hold),
    .tap      (tap),
    .ratio    (ratio),
    .locked   (locked),
    .cal_fail (cal_fail)
  );

  // In a two-state simulator the logic takes its reset on the first reference edge, so the model
  // sees the reference from the fourth edge on.
  logic model_reference_on = 1'b0;

  always @(negedge refclk) model_reference_on <= model_reference_on || $realtime > 3.0 * REF_PS + 2000.0;

  pll_analog analog (
    .refclk (refclk & model_reference_on),
    .band   (band),
    .trim   (trim),
    .hold   (hold | pump_off),
    .tap    (tap),
    .ratio  (ratio),
    .fdiv   (fdiv)
  );

  // 1/16 above 16 on a modulator of its own, clocked only in the tones case
  logic       tone_clock = 1'b0;
  logic       tone_ack, tone_hold_ack;
  logic [4:0] tone_ratio;

  mash3 #(
    .RESET_N_INT  (5'd16),
    .RESET_N_FRAC (24'd1048576)
  ) tone_modulator (
    .clk             (tone_clock),
    .rst_n           (rst_n),
    .hold            (1'b0),
    .channel_request (1'b0),
    .n_int           (5'd16),
    .n_frac          (24'd1048576),
    .channel_ack     (tone_ack),
    .hold_ack        (tone_hold_ack),
    .ratio           (tone_ratio)
  );

  // the fraction grid above 16 on a modulator of its own, clocked only in the grid case
  logic        grid_clock = 1'b0;
  logic        grid_hold = 1'b1;
  logic        grid_request = 1'b0;
  logic [23:0] grid_frac = 24'd0;
  logic        grid_ack, grid_hold_ack;
  logic [4:0]  grid_ratio;

  mash3 #(
    .RESET_N_INT  (5'd16),
    .RESET_N_FRAC (24'd0)
  ) grid_modulator (
    .clk             (grid_clock),
    .rst_n           (rst_n),
    .hold            (grid_hold),
    .channel_request (grid_request),
    .n_int           (5'd16),
    .n_frac          (grid_frac),
    .channel_ack     (grid_ack),
    .hold_ack        (grid_hold_ack),
    .ratio           (grid_ratio)
  );

  string case_name;
  int    failures = 0;
  int    checks = 0;

  // reset, then the reference
  initial begin
    #100 rst_n = 1'b0;
    #20000 rst_n = 1'b1;
  end

  initial begin
    #2000;
    forever begin
      refclk = 1'b1;
      #(REF_PS / 2);
      refclk = 1'b0;
      #(REF_PS / 2);
    end
  end

  // checks and the register bus

  task automatic check(input string name, input bit ok);
    checks++;
    if (!ok) failures++;
    $display("check %s %s: %s", case_name, ok ? "pass" : "FAIL", name);
  endtask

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

  function automatic logic [31:0] channel_word(input real channel);
    int whole, fraction;
    whole = $rtoi(channel);
    fraction = $rtoi((channel - whole) * 16777216.0 + 0.5);
    if (fraction == 16777216) begin
      whole++;
      fraction = 0;
    end
    return {3'd0, whole[4:0], fraction[23:0]};
  endfunction

  function automatic real channel_value(input logic [31:0] word);
    return word[28:24] + word[23:0] / 16777216.0;
  endfunction

  // The outputs are registered one cycle after the state, so the wait ends two cycles after it.
  task automatic wait_state(input logic [2:0] wanted, input int limit, output bit reached);
    reached = 1'b0;
    for (int k = 0; k < limit && !reached; k++) begin
      @(negedge refclk);
      reached = dut.state == wanted;
    end
    if (reached) repeat (2) @(negedge refclk);
  endtask

  // judging a band against the model's own table

  // The table's points need not sit exactly on the taps, so the frequency at a tap is interpolated
  // as the model does, linearly between the band's points and beyond them.
  function automatic real model_hz(input int code, input int point);
    real volts;
    int k;
    volts = analog.tap_v[point];
    k = 0;
    while (k < 2 && volts > analog.vco_v[code][k + 1]) k++;
    return analog.freq_scale * (analog.vco_hz[code][k] + (analog.vco_hz[code][k + 1] - analog.vco_hz[code][k])
                                * (volts - analog.vco_v[code][k]) / (analog.vco_v[code][k + 1] - analog.vco_v[code][k]));
  endfunction

  // counts of margin at the window's low and high ends for a 256-cycle count
  function automatic real low_margin(input int code, input real channel);
    return 256.0 - 256.0 * model_hz(code, 0) / (channel * REF_HZ);
  endfunction

  function automatic real high_margin(input int code, input real channel);
    return 256.0 * model_hz(code, 3) / (channel * REF_HZ) - 256.0;
  endfunction

  function automatic real off_centre(input int code, input real channel);
    real low, high;
    low = low_margin(code, channel);
    high = high_margin(code, channel);
    return low > high ? low - high : high - low;
  endfunction

  // Each of the logic's counts is within one edge, and the modulator's phase adds a fraction of one, so
  // a kept band must hold the channel by one count, and a neighbour that holds it by two must not be
  // nearer its centre by more than the three counts that two such counts can err by together.
  localparam real CENTRE_TOLERANCE = 3.0;

  task automatic judge_band(input string label, input int code, input real channel);
    bit holds;

    holds = low_margin(code, channel) >= 1.0 && high_margin(code, channel) >= 1.0;
    check($sformatf("%s band %0d holds %.4f (margins %.2f and %.2f counts)", label, code, channel,
                    low_margin(code, channel), high_margin(code, channel)), holds);
    for (int other = code - 1; other <= code + 1; other += 2) begin
      if (other >= 0 && other <= 31 && low_margin(other, channel) >= 2.0 && high_margin(other, channel) >= 2.0)
        check($sformatf("%s band %0d nearer its centre than band %0d (%.2f and %.2f)", label, code, other,
                        off_centre(code, channel), off_centre(other, channel)),
              off_centre(code, channel) <= off_centre(other, channel) + CENTRE_TOLERANCE);
    end
  endtask

  // count difference that the trim should see, and the code it gives
  function automatic real model_difference(input int code, input real channel);
    return 2048.0 * (model_hz(code, 2) - model_hz(code, 1)) / (channel * REF_HZ);
  endfunction

  function automatic int expected_trim(input real difference);
    int code;
    code = $rtoi(2500.0 / difference + 0.5);
    return code < 8 ? 8 : code > 31 ? 31 : code;
  endfunction

  // cold start to lock

  task automatic start_and_lock(input real channel, output bit reached, output real lock_us);
    logic [31:0] value;
    real start_ps, now_ps, difference, settled;
    int searched;

    write(CHANNEL, channel_word(channel));
    write(CONTROL, 32'h0013_1001);
    start_ps = $realtime;

    wait_state(TRIM, LOCK_LIMIT, reached);
    check($sformatf("%.4f band search ends", channel), reached);
    if (!reached) return;
    searched = band;
    judge_band($sformatf("%.4f", channel), searched, channel);

    wait_state(LOCKED, LOCK_LIMIT, reached);
    now_ps = $realtime;
    lock_us = (now_ps - start_ps) * 1e-6;
    check($sformatf("%.4f locks", channel), reached && locked && !cal_fail);
    if (!reached) return;

    read(MEASURE, value);
    difference = model_difference(band, channel);
    check($sformatf("%.4f trim %0d from difference %0d, model %.1f gives %0d", channel, trim, value[15:0],
                    difference, expected_trim(difference)),
          trim == expected_trim(value[15:0])
          && trim >= expected_trim(difference) - 1 && trim <= expected_trim(difference) + 1
          && value[15:0] >= difference - 2.0 && value[15:0] <= difference + 2.0);
    // the lock point is the filter's settled voltage; vctl itself carries the last pulse's ripple
    settled = analog.settled_vctl($realtime * PS);
    check($sformatf("%.4f vctl %.4f V inside the window", channel, settled),
          settled >= analog.window_low_v && settled <= analog.window_high_v);
    check($sformatf("%.4f kept band %0d", channel, band), band == searched);
    $display("lock %.6f band %0d trim %0d difference %0d lock_us %.2f vctl %.4f", channel, band, trim,
             value[15:0], lock_us, settled);
  endtask

  task automatic hold_lock(input string label, input int windows);
    int drops;
    drops = 0;
    for (int k = 0; k < windows * WINDOW; k++) begin
      @(posedge refclk);
      if (!locked) drops++;
    end
    check($sformatf("%s lock held for %0d windows (%0d cycles out)", label, windows, drops), drops == 0);
  endtask

  task automatic case_cold(input real channel, input int windows);
    bit reached;
    real lock_us;
    start_and_lock(channel, reached, lock_us);
    if (reached && windows > 0) hold_lock($sformatf("%.4f", channel), windows);
  endtask

  // band-edge sweep in 0.1% steps until two band boundaries have passed

  task automatic case_sweep(input real first_channel, input int most_steps);
    bit reached;
    int code, last_band, highest_band, changes, after_last, steps;
    real channel;
    write(CHANNEL, channel_word(first_channel));
    write(CONTROL, 32'h0013_1001);
    channel = first_channel;
    last_band = -1;
    highest_band = -1;
    changes = 0;
    after_last = 0;
    for (steps = 0; steps < most_steps && channel <= 19.2 && !(changes >= 2 && after_last >= 5); steps++) begin
      if (steps > 0) write(CHANNEL, channel_word(channel));
      wait_state(PRESET, 8, reached);
      check($sformatf("sweep %.5f calibration starts", channel), reached);
      wait_state(TRIM, LOCK_LIMIT, reached);
      check($sformatf("sweep %.5f search ends without cal_fail", channel), reached && !cal_fail);
      if (!reached) return;
      code = band;
      judge_band($sformatf("sweep %.5f", channel), code, channel);

      // a step back to the lower band only where the two are a tie within the counts' resolution
      if (last_band >= 0)
        check($sformatf("sweep %.5f band %0d follows %0d", channel, code, last_band),
              code >= last_band || (code == last_band - 1
                                    && off_centre(code, channel) <= off_centre(last_band, channel) + CENTRE_TOLERANCE));
      if (highest_band >= 0 && code > highest_band) begin
        changes++;
        after_last = 0;
      end else begin
        after_last++;
      end
      if (code > highest_band) highest_band = code;
      $display("sweep %.6f band %0d", channel, code);
      last_band = code;
      channel = channel * 1.001;
    end
    check($sformatf("sweep crossed %0d band boundaries in %0d steps", changes, steps), changes >= 2);
  endtask

  // a table in which no band holds the channel

  task automatic case_calfail(input real channel);
    logic [31:0] value;
    bit reached, ever_locked;
    write(CHANNEL, channel_word(channel));
    write(CONTROL, 32'h0013_1001);
    wait_state(FAIL, LOCK_LIMIT, reached);
    check("cal_fail raised", reached && cal_fail && hold);
    ever_locked = 1'b0;
    for (int k = 0; k < 200 * WINDOW; k++) begin
      @(posedge refclk);
      ever_locked |= locked || dut.state != FAIL || !hold || !cal_fail;
    end
    read(STATUS, value);
    check("the sequencer holds with cal_fail for 200 windows", !ever_locked);
    check("status shows cal_fail and the fail state, without fdiv_missing",
          value[1] && value[6:4] == FAIL && !value[0] && !value[3]);
    $display("cal_fail_flagged = %0d", reached && !ever_locked && value[1]);
  endtask

  // fdiv missing, before enable and during the band search

  real last_fdiv_edge_ps = 0.0;

  always @(posedge logic_fdiv) last_fdiv_edge_ps = $realtime;

  // Reference cycles from start_ps to the rise of cal_fail, checked against the stated time in both
  // directions, then the fail state and its status held while fdiv stays stopped.
  task automatic judge_fdiv_missing(input string label, input real start_ps);
    logic [31:0] value;
    real cycles;
    bit left;
    for (int k = 0; k < 4 * FDIV_TIMEOUT && !cal_fail; k++) @(posedge refclk);
    cycles = ($realtime - start_ps) / REF_PS;
    check($sformatf("%s: cal_fail after %.1f reference cycles, %0d to %0d allowed", label, cycles,
                    FDIV_TIMEOUT, FDIV_TIMEOUT + FDIV_LATENCY),
          cal_fail && cycles >= FDIV_TIMEOUT && cycles <= FDIV_TIMEOUT + FDIV_LATENCY);
    check($sformatf("%s: fdiv_missing rises with cal_fail", label), dut.fdiv_missing && cal_fail);
    $display("fdiv %s: cal_fail after %.1f reference cycles", label, cycles);
    left = 1'b0;
    for (int k = 0; k < 50 * WINDOW; k++) begin
      @(posedge refclk);
      left |= locked || dut.state != FAIL || !hold || !cal_fail || !dut.fdiv_missing;
    end
    read(STATUS, value);
    check($sformatf("%s: the sequencer holds in the fail state for 50 windows", label), !left);
    check($sformatf("%s: status shows fdiv_missing, cal_fail and the fail state (%h)", label, value),
          value[3] && value[1] && value[6:4] == FAIL && !value[0]);
  endtask

  // With fdiv running again the fail state stands until a restart, which clears fdiv_missing.
  task automatic judge_recovery(input string label, input real channel, input bit by_channel);
    logic [31:0] value;
    bit reached, stayed;
    real lock_us, start_ps;

    fdiv_stopped = 1'b0;
    stayed = 1'b1;
    repeat (4 * FDIV_TIMEOUT) begin
      @(posedge refclk);
      stayed &= dut.state == FAIL && cal_fail && dut.fdiv_missing;
    end
    check($sformatf("%s: fdiv back alone leaves the fail state standing", label), stayed);

    if (by_channel) begin
      write(CHANNEL, channel_word(channel));
      start_ps = $realtime;
      wait_state(PRESET, 4, reached);
      read(STATUS, value);
      check($sformatf("%s: a channel write restarts and clears fdiv_missing", label),
            reached && !value[3] && !value[1] && !cal_fail);
      wait_state(TRIM, LOCK_LIMIT, reached);
      if (reached) judge_band($sformatf("%s %.4f", label, channel), band, channel);
      wait_state(LOCKED, LOCK_LIMIT, reached);
      lock_us = ($realtime - start_ps) * 1e-6;
    end else begin
      write(CONTROL, 32'h0013_1000);
      repeat (2) @(negedge refclk);
      read(STATUS, value);
      check($sformatf("%s: disable clears fdiv_missing and cal_fail", label), !value[3] && !value[1] && !cal_fail);
      start_and_lock(channel, reached, lock_us);
    end
    read(STATUS, value);
    check($sformatf("%s: locks after the restart with fdiv running (%h)", label, value),
          reached && locked && !cal_fail && value[0] && !value[1] && !value[3]);
    $display("fdiv %s: locked %0d in band %0d, %.2f us after the restart", label, locked, band, lock_us);
  endtask

  // The write of enable is taken on the rising edge half a cycle before the task returns.
  task automatic case_fdiv_start(input real channel, input bit recover);
    real start_ps;
    write(CHANNEL, channel_word(channel));
    write(CONTROL, 32'h0013_1001);
    start_ps = $realtime - REF_PS / 2.0;
    judge_fdiv_missing("stopped before enable", start_ps);
    if (recover) judge_recovery("stopped before enable", channel, 1'b0);
  endtask

  task automatic case_fdiv_search(input real channel, input int cycles_in, input bit recover);
    bit reached;
    write(CHANNEL, channel_word(channel));
    write(CONTROL, 32'h0013_1001);
    wait_state(SEARCH, 1000, reached);
    check("the band search starts with fdiv running", reached);
    repeat (cycles_in) @(negedge refclk);
    check("no fdiv_missing with fdiv running", !cal_fail && !dut.fdiv_missing && dut.state == SEARCH);
    fdiv_stopped = 1'b1;
    judge_fdiv_missing("stopped during the band search", last_fdiv_edge_ps);
    if (recover) judge_recovery("stopped during the band search", channel, 1'b1);
  endtask

  // Loss of lock and calibration again after the oscillator moves. The model stops when vctl reaches a
  // rail, so the pump is held off while the oscillator moves, which leaves the loop unable to follow as a
  // railed pump would. The pump is back on once the sequencer has restarted.

  task automatic case_relock(input real channel, input real scale);
    bit reached, dropped;
    real lock_us;
    int first_band;
    start_and_lock(channel, reached, lock_us);
    if (!reached) return;
    first_band = band;
    pump_off = 1'b1;
    analog.freq_scale = scale;
    dropped = 1'b0;
    for (int k = 0; k < 200 * WINDOW && !dropped; k++) begin
      @(posedge refclk);
      dropped = !locked;
    end
    check($sformatf("lock lost with the oscillator scaled by %.3f", scale), dropped);
    wait_state(PRESET, 4, reached);
    check("calibration restarts on the loss", reached);
    pump_off = 1'b0;
    wait_state(TRIM, LOCK_LIMIT, reached);
    if (reached) judge_band("after the move", band, channel);
    wait_state(LOCKED, LOCK_LIMIT, reached);
    check($sformatf("locks again in band %0d after band %0d", band, first_band), reached && band != first_band);
    if (reached) hold_lock("after the move", 32);
  endtask

  // the oscillator pinned off the channel, after lock and with forced codes

  task automatic never_locks(input string label, input int windows);
    int seen;
    seen = 0;
    for (int k = 0; k < windows * WINDOW; k++) begin
      @(posedge refclk);
      if (locked) seen++;
    end
    check($sformatf("%s never reports lock in %0d windows", label, windows), seen == 0);
  endtask

  task automatic case_pinned(input real channel, input real offset);
    bit reached, dropped;
    real lock_us;
    int kept_band, kept_trim, windows;
    start_and_lock(channel, reached, lock_us);
    if (!reached) return;
    kept_band = band;
    kept_trim = trim;

    // pinned after lock
    pump_off = 1'b1;
    analog.pinned_hz = channel * REF_HZ * (1.0 + offset);
    dropped = 1'b0;
    for (windows = 0; windows < 64 && !dropped; windows++) begin
      repeat (WINDOW) @(posedge refclk);
      dropped = !locked;
    end
    check($sformatf("lock lost within %0d windows pinned %.1f%% off", windows, offset * 100.0), dropped);
    never_locks("pinned after lock", 400);

    // pinned with the codes forced, so the loop goes straight to the lock wait
    write(CONTROL, {11'd0, kept_trim[4:0], 3'd0, kept_band[4:0], 5'd0, 3'b111});
    wait_state(LOCK_WAIT, 2 * SETTLE + 16, reached);
    check("forced codes go to the lock wait", reached);
    never_locks("pinned with forced codes", 400);
  endtask

  // channel writes at random phases against fdiv, with a checker on the modulator's word

  // Words in the order written. The modulator's word may skip ahead to a later one, never back.
  logic [28:0] written [0:1024];
  int          written_count = 0;
  int          last_seen = 0;
  int          torn = 0;
  int          loads = 0;
  bit          watching = 1'b0;

  // The modulator samples its shadow word on the rising edge, and the word only changes there,
  // so the falling edge sees exactly the word that the next rising edge takes.
  always @(negedge fdiv) begin
    logic [28:0] word;
    int found;
    if (watching) begin
      word = {dut.modulator.shadow_int, dut.modulator.shadow_frac};
      found = -1;
      for (int k = last_seen; k < written_count && found < 0; k++) if (written[k] == word) found = k;
      if (found < 0) begin
        torn++;
        $display("torn word %h at %.3f ns", word, $realtime / 1000.0);
      end else begin
        if (found != last_seen) loads++;
        last_seen = found;
      end
    end
  end

  // xorshift, so that both simulators draw the same writes
  int unsigned random_state = 32'h2545_f491;

  function automatic int unsigned draw();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  task automatic case_writes(input int count);
    logic [31:0] word, value;
    int phase_bins [8];
    int bins_hit;
    real fdiv_period, phase;
    bit reached;

    write(CHANNEL, channel_word(16.0 + 1.0 / 3.0));
    write(CONTROL, 32'h0013_1001);
    wait_state(SEARCH, 1000, reached);
    written[0] = {dut.modulator.shadow_int, dut.modulator.shadow_frac};
    written_count = 1;
    watching = 1'b1;
    foreach (phase_bins[k]) phase_bins[k] = 0;

    for (int k = 1; k <= count; k++) begin
      repeat (4 + draw() % 200) @(posedge refclk);
      word = channel_word(12.8 + 6.4 * (draw() % 100000) / 100000.0);
      written[written_count] = word[28:0];
      written_count++;
      fdiv_period = analog.divide_by / analog.freq_hz;
      phase = ($realtime * PS - analog.last_div_edge_s) / fdiv_period;
      phase_bins[$rtoi(8.0 * (phase - $floor(phase))) % 8]++;
      write(CHANNEL, word);
    end

    repeat (200) @(posedge refclk);
    watching = 1'b0;
    read(CHANNEL, value);
    bins_hit = 0;
    foreach (phase_bins[k]) bins_hit += phase_bins[k] > 0;
    check($sformatf("%0d writes in all %0d eighths of the fdiv cycle", count, bins_hit), bins_hit == 8);
    check($sformatf("no fdiv edge took a partly changed word (%0d torn, %0d loads)", torn, loads), torn == 0);
    check("the last word reached the modulator",
          {dut.modulator.shadow_int, dut.modulator.shadow_frac} == word[28:0] && value == word);
    check("the modulator took new words", loads > count / 4);
  endtask

  // restarts with the channel loaded, at random phases against a fixed fdiv cycle

  // Each restart is watched from its write: whether an fdiv edge ran the modulator held, the phase of
  // the hold's rise in the fdiv cycle, and the ratios after each edge from the third after the hold
  // falls on the refclk side, which is the first that the release reaches through the synchronizer.
  localparam int RESTART_CYCLES = 64;

  bit         restart_watch = 1'b0;
  bit         hold_taken, hold_fell, hold_rose;
  int         edges_after_fall, recorded;
  real        last_fdiv_rise_ps = 0.0;
  real        hold_rise_phase;
  logic [4:0] restart_ratios [RESTART_CYCLES];

  always @(posedge logic_fdiv) begin
    last_fdiv_rise_ps = $realtime;
    if (restart_watch) begin
      if (dut.modulator.held) hold_taken = 1'b1;
      if (hold_fell) edges_after_fall++;
    end
  end

  always @(negedge logic_fdiv) begin
    if (restart_watch && edges_after_fall >= 3 && recorded < RESTART_CYCLES) begin
      restart_ratios[recorded] = ratio;
      recorded++;
    end
  end

  always @(posedge dut.modulator_hold) begin
    if (restart_watch && !hold_rose) begin
      hold_rose = 1'b1;
      hold_rise_phase = ($realtime - last_fdiv_rise_ps) / bench_fdiv_ps;
    end
  end

  always @(negedge dut.modulator_hold) if (restart_watch && hold_rose) hold_fell = 1'b1;

  task automatic case_restarts(input real channel, input int count);
    logic [31:0] word;
    logic [4:0] lowest;
    int phase_bins [8];
    int bins_hit, waited, taken;
    bit reached;

    word = channel_word(channel);
    lowest = word[28:24] - 5'd3;
    write(CHANNEL, word);
    write(CONTROL, 32'h0013_1001);
    wait_state(PRESET, 8, reached);
    for (waited = 0; waited < 1000 && dut.modulator_hold; waited++) @(negedge refclk);
    check("the first hold is released", reached && !dut.modulator_hold);
    foreach (phase_bins[k]) phase_bins[k] = 0;
    taken = 0;

    // A write of the trim constant or of control with enable set restarts calibration. The stretch
    // ends well before the write, so the hold meets an unstretched cycle.
    for (int r = 0; r < count; r++) begin
      repeat (4 + draw() % 400) @(negedge refclk);
      stretch_ps = int'(draw() % int'(bench_fdiv_ps));
      repeat (8) @(negedge refclk);
      hold_taken = 1'b0;
      hold_rose = 1'b0;
      hold_fell = 1'b0;
      edges_after_fall = 0;
      recorded = 0;
      restart_watch = 1'b1;
      if (draw() % 2 == 0) write(CONSTANT, 32'd2500);
      else write(CONTROL, 32'h0013_1001);
      for (waited = 0; waited < 400 && recorded < RESTART_CYCLES; waited++) @(negedge refclk);
      restart_watch = 1'b0;

      check($sformatf("restart %0d: the hold reached the modulator and was released", r),
            hold_rose && hold_taken && recorded == RESTART_CYCLES);
      if (hold_rose) phase_bins[$rtoi(8.0 * hold_rise_phase) % 8]++;
      taken += hold_taken;
      if (recorded == RESTART_CYCLES) begin
        $write("restart %0d %0d %0d ", r, word[28:24], word[23:0]);
        foreach (restart_ratios[k]) $write("%0d", int'(restart_ratios[k]) - int'(lowest));
        $display("");
      end
    end

    bins_hit = 0;
    foreach (phase_bins[k]) bins_hit += phase_bins[k] > 0;
    check($sformatf("%0d restarts in all %0d eighths of the fdiv cycle, %0d holds taken", count, bins_hit, taken),
          bins_hit == 8);
    $display("holds_missed = %0d", count - taken);
  endtask

  // bad register inputs while locked

  task automatic case_registers(input real channel);
    logic [31:0] value, control, word, constant;
    logic [31:0] bad [7];
    bit reached, restarted, steady;
    real lock_us;
    logic [4:0] old_int;

    start_and_lock(channel, reached, lock_us);
    if (!reached) return;
    read(CONTROL, control);
    read(CHANNEL, word);
    read(CONSTANT, constant);

    // channels outside 12.8 to 19.2, the words just outside its ends, and a word wider than the field
    bad[0] = channel_word(12.79);
    bad[1] = channel_word(19.21);
    bad[2] = {3'd0, 5'd31, 24'd0};
    bad[3] = channel_word(channel) | 32'h8000_0000;
    bad[4] = 32'd0;
    bad[5] = {3'd0, 5'd12, 24'd13421772};
    bad[6] = {3'd0, 5'd19, 24'd3355444};
    foreach (bad[k]) begin
      write(CHANNEL, bad[k]);
      steady = 1'b1;
      repeat (WINDOW) begin
        @(posedge refclk);
        steady &= locked && dut.state == LOCKED;
      end
      read(STATUS, value);
      check($sformatf("channel %h sets chan_err and keeps the lock", bad[k]), value[2] && steady);
      read(CHANNEL, value);
      check($sformatf("channel %h is not applied", bad[k]), value == word);
    end

    // unknown addresses and the read-only status
    for (int where = 5; where < 16; where++) write(4'(where), 32'hffff_ffff);
    write(STATUS, 32'hffff_ffff);
    steady = 1'b1;
    for (int where = 5; where < 16; where++) begin
      read(4'(where), value);
      steady &= value == 32'd0;
    end
    check("unknown addresses read zero", steady);
    read(CONTROL, value);
    steady = value == control;
    read(CHANNEL, value);
    steady &= value == word;
    read(CONSTANT, value);
    steady &= value == constant;
    check("writes to unknown addresses and to status change nothing", steady && locked && dut.state == LOCKED);

    // a good channel while locked clears chan_err and calibrates again with the modulator held
    old_int = dut.modulator.shadow_int;
    write(CHANNEL, channel_word(17.75));
    wait_state(PRESET, 4, restarted);
    check("a channel write while locked restarts calibration", restarted);

    // The edge on which the hold arrives still runs the sequence, so the check starts one edge later.
    wait (dut.modulator.held);
    @(posedge fdiv);
    #1;
    steady = 1'b1;
    while (dut.modulator.held) begin
      steady &= ratio == old_int || ratio == 5'd17;
      @(posedge fdiv);
      #1;
    end
    check("the modulator is held at n_int during the restart", steady && ratio == 5'd17);
    read(STATUS, value);
    check("a good channel clears chan_err", !value[2]);
    wait_state(TRIM, LOCK_LIMIT, reached);
    if (reached) judge_band("17.75", band, 17.75);
    wait_state(LOCKED, LOCK_LIMIT, reached);
    check("locks on the new channel", reached);

    // a channel write in the middle of the band search and of the trim starts both afresh
    write(CHANNEL, channel_word(13.5));
    wait_state(SEARCH, 2 * SETTLE + 16, reached);
    repeat (3000) @(negedge refclk);
    write(CHANNEL, channel_word(19.0));
    wait_state(PRESET, 4, restarted);
    wait_state(TRIM, LOCK_LIMIT, reached);
    check("a write during the search restarts it", restarted && reached);
    if (reached) judge_band("19.0 after a write during the search", band, 19.0);
    repeat (1000) @(negedge refclk);
    write(CHANNEL, channel_word(channel));
    wait_state(TRIM, LOCK_LIMIT, reached);
    if (reached) judge_band($sformatf("%.4f after a write during the trim", channel), band, channel);
    wait_state(LOCKED, LOCK_LIMIT, reached);
    read(MEASURE, value);
    check($sformatf("trim %0d after a write during the trim, from difference %0d, model %.1f", trim, value[15:0],
                    model_difference(band, channel)),
          reached && trim == expected_trim(value[15:0])
          && value[15:0] >= model_difference(band, channel) - 2.0 && value[15:0] <= model_difference(band, channel) + 2.0);

    // a forced trim below 8 is applied as 8
    write(CONTROL, {11'd0, 5'd3, 3'd0, band, 5'd0, 3'b111});
    wait_state(LOCK_WAIT, 2 * SETTLE + 16, reached);
    check($sformatf("forced trim 3 is applied as %0d", trim), reached && trim == 5'd8);

    // disable
    write(CONTROL, 32'h0013_1000);
    repeat (4) @(posedge refclk);
    check("disable opens the loop and clears lock", dut.state == IDLE && hold && !locked);
  endtask

  // the 1/16 sequence must not repeat within 2^20 cycles

  byte unsigned tones [1 << 20];

  task automatic case_tones();
    int half, period, found;
    bit same;
    for (int k = 0; k < (1 << 20); k++) begin
      #500 tone_clock = 1'b1;
      #1;
      tones[k] = tone_ratio;
      #499 tone_clock = 1'b0;
    end

    // every period up to a quarter of the record, over its second half
    half = 1 << 19;
    found = 0;
    for (period = 1; period <= half / 2 && found == 0; period++) begin
      same = 1'b1;
      for (int k = 0; k < half - period && same; k++) same = tones[half + k + period] == tones[half + k];
      if (same) found = period;
    end
    check($sformatf("16 + 1/16 does not repeat within 2^20 cycles (period %0d)", found), found == 0);
  endtask

  // The grid modulator's sequence after a hold's release on each fraction, printed as one digit a cycle
  // (ratio - 13) for the bench to compare with the model.

  task automatic grid_edge();
    #500 grid_clock = 1'b1;
    #500 grid_clock = 1'b0;
  endtask

  task automatic case_grid(input int cycles);
    int shifts [7] = '{10, 6, 5, 4, 3, 2, 1};
    int low, high;
    foreach (shifts[k]) begin
      grid_hold = 1'b1;
      repeat (4) grid_edge();
      grid_frac = 24'(1 << (24 - shifts[k]));
      grid_request = !grid_request;
      repeat (4) grid_edge();
      check($sformatf("the grid modulator took 16 + 1/%0d", 1 << shifts[k]),
            grid_ack == grid_request && grid_modulator.shadow_frac == grid_frac);

      // two edges for hold to pass its synchronizer
      grid_hold = 1'b0;
      repeat (2) grid_edge();
      low = 31;
      high = 0;
      $write("grid 16 %0d ", grid_frac);
      for (int n = 0; n < cycles; n++) begin
        grid_edge();
        $write("%0d", int'(grid_ratio) - 13);
        if (grid_ratio < low) low = grid_ratio;
        if (grid_ratio > high) high = grid_ratio;
      end
      $display("");
      check($sformatf("16 + 1/%0d stays within 13 to 20 (%0d to %0d)", 1 << shifts[k], low, high),
            low >= 13 && high <= 20);
    end
  endtask

  // The logic's activity over a window after lock (+vcd=FILE, +vcd_ns=N), for the flow's power. The run
  // ends with the window, so the case prints no done line.
  initial begin
    string vcd_file;
    int vcd_ns;
    if ($value$plusargs("vcd=%s", vcd_file)) begin
      if (!$value$plusargs("vcd_ns=%d", vcd_ns)) vcd_ns = 4000;
      wait (locked);
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
      #(vcd_ns * 1000.0);
      $dumpflush;
      $display("vcd window %0d ns from %.0f ns, locked %0d", vcd_ns, $realtime / 1000.0 - vcd_ns, locked);
      $finish;
    end
  end

  // case selection

  initial begin
    real channel, offset, scale;
    int writes, grid_cycles, restarts, recover;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: no +case=NAME");
    bench_clock = case_name == "restarts";
    fdiv_stopped = case_name == "fdiv_start";
    if (!$value$plusargs("fdiv_ps=%f", bench_fdiv_ps)) bench_fdiv_ps = 4800.0;
    if (bench_fdiv_ps < 1000.0 || bench_fdiv_ps > 20000.0) $fatal(1, "logic_tb: +fdiv_ps must be 1000 to 20000");
    if (!$value$plusargs("restarts=%d", restarts)) restarts = 400;
    if (restarts < 1 || restarts > 1000) $fatal(1, "logic_tb: +restarts must be 1 to 1000");
    if (!$value$plusargs("writes=%d", writes)) writes = 1000;
    if (writes < 1 || writes > 1000) $fatal(1, "logic_tb: +writes must be 1 to 1000");
    if (!$value$plusargs("grid_cycles=%d", grid_cycles)) grid_cycles = 65536;
    if (!$value$plusargs("recover=%d", recover)) recover = 1;
    if (!$value$plusargs("channel=%f", channel)) channel = 16.0 + 1.0 / 3.0;
    if (!$value$plusargs("offset=%f", offset)) offset = 0.01;
    if (!$value$plusargs("scale=%f", scale)) scale = 0.93;
    @(posedge rst_n);
    repeat (4) @(posedge refclk);

    // an if chain, because Icarus does not compare strings in a case statement
    if (case_name == "cold")           case_cold(channel, 0);
    else if (case_name == "hold")      case_cold(channel, 2000);
    else if (case_name == "sweep")     case_sweep(channel, 400);
    else if (case_name == "calfail")   case_calfail(channel);
    else if (case_name == "relock")    case_relock(channel, scale);
    else if (case_name == "pinned")    case_pinned(channel, offset);
    else if (case_name == "writes")    case_writes(writes);
    else if (case_name == "registers") case_registers(channel);
    else if (case_name == "tones")     case_tones();
    else if (case_name == "grid")      case_grid(grid_cycles);
    else if (case_name == "restarts")  case_restarts(channel, restarts);
    else if (case_name == "fdiv_start")  case_fdiv_start(channel, recover != 0);
    else if (case_name == "fdiv_search") case_fdiv_search(channel, 3000, recover != 0);
    else $fatal(1, "logic_tb: unknown case %s", case_name);

    $display("done %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  end

endmodule
