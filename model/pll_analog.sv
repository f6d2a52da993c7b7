`timescale 1ps/1fs

// Real-number model of the analog side of bedframe-pll: PFD and pump, loop filter, vset, oscillator and
// divider. The state moves in closed form from one event to the next (a reference edge, a divider edge or
// a change of the codes), and the next divider edge is found by integrating the oscillator frequency over
// the filter's trajectory. Its parameters come from the file named by the plusarg +params=PATH.

module pll_analog (
  input  logic       refclk,
  input  logic [4:0] band,
  input  logic [4:0] trim,
  input  logic       hold,
  input  logic [1:0] tap,
  input  logic [4:0] ratio,
  output logic       fdiv
);

  localparam int MAX_PUMP_POINTS = 256;
  localparam int MAX_WORDS = 12;
  localparam real PS = 1e-12;

  // Simpson step for the oscillator phase, well under the filter's fastest time constant
  localparam real PHASE_STEP_S = 0.25e-9;

  // Longest divider cycle before the oscillator counts as stopped
  localparam real LONGEST_CYCLE_S = 1e-6;

  // parameters
  real ref_period_s, vdd, r1_ohm, c1_f, c2_f, window_low_v, window_high_v;
  real tap_v [4];
  real vset_tau_s, icp_lsb_a;
  int  pump_code;
  int  pump_points;
  real pump_offset_s [MAX_PUMP_POINTS];
  real pump_charge_c [MAX_PUMP_POINTS];
  real vco_v [32][4];
  real vco_hz [32][4];
  bit  seen_vco [32];
  string params_path;

  // knobs for the benches
  real freq_scale = 1.0;
  real pinned_hz = 0.0;

  // probes for the benches
  real vctl;
  real freq_hz;
  real osc_cycles;
  real last_ref_edge_s;
  real last_div_edge_s;
  int  divide_by;

  // filter, pump and divider state
  real v_c1;
  real pump_a;
  real state_s;
  real cycles_left;
  real pulse_start_s;
  real pulse_charge_c;
  real tau_filter_s;
  int  epoch;
  bit  loaded;
  bit  divider_running;
  real first_divider_s;

  // codes in force since the last event
  logic [4:0] band_now, trim_now;
  logic [1:0] tap_now;
  logic       hold_now;

  typedef enum logic [1:0] {PFD_IDLE, PFD_UP, PFD_DOWN} pfd_state_t;
  pfd_state_t pfd;

  // trace files
  int  edge_file;
  int  phase_file;
  real phase_step_s;
  string trace_path;

  // parameter file

  // A decimal number with an optional sign, fraction and exponent, read as a state machine so that no
  // character past the end is looked at.
  function bit is_number(input string word);
    int k, state;
    byte c;
    bit digit, sign, exponent;
    state = 0;
    for (k = 0; k < word.len(); k++) begin
      c = word[k];
      digit = c >= "0" && c <= "9";
      sign = c == "+" || c == "-";
      exponent = c == "e" || c == "E";
      case (state)
        0: state = sign ? 1 : digit ? 2 : c == "." ? 3 : 8;
        1: state = digit ? 2 : c == "." ? 3 : 8;
        2: state = digit ? 2 : c == "." ? 4 : exponent ? 5 : 8;
        3: state = digit ? 4 : 8;
        4: state = digit ? 4 : exponent ? 5 : 8;
        5: state = sign ? 6 : digit ? 7 : 8;
        6: state = digit ? 7 : 8;
        7: state = digit ? 7 : 8;
        default: state = 8;
      endcase
    end
    return state == 2 || state == 4 || state == 7;
  endfunction

  function bit is_integer(input string word);
    int k;
    if (word.len() == 0) return 0;
    for (k = 0; k < word.len(); k++)
      if (word[k] < "0" || word[k] > "9") return 0;
    return 1;
  endfunction

  task load_parameters();
    string path, line, word, key;
    bit seen_scalar [10];
    bit seen_tap [4];
    int vco_codes;
    bit whole [MAX_WORDS];
    real numbers [MAX_WORDS];
    int count, file, k, line_number;
    logic [4:0] index;
    byte character;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "pll_analog: no +params=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "pll_analog: cannot open the parameter file %s", path);
    params_path = path;
    for (k = 0; k < 10; k++) seen_scalar[k] = 0;
    for (k = 0; k < 4; k++) seen_tap[k] = 0;
    for (k = 0; k < 32; k++) seen_vco[k] = 0;
    pump_points = 0;
    line_number = 0;

    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;

      // key and numbers, up to a comment
      count = 0;
      word = "";
      key = "";
      line = {line, " "};
      for (k = 0; k < line.len(); k++) begin
        character = line[k];
        if (character == "#" || character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13) begin
          if (word.len() > 0) begin
            if (count == MAX_WORDS) $fatal(1, "pll_analog: %s line %0d has too many items", path, line_number);
            if (count == 0) key = word;
            else if (!is_number(word))
              $fatal(1, "pll_analog: %s line %0d: '%s' is not a number", path, line_number, word);
            else begin
              numbers[count] = word.atoreal();
              whole[count] = is_integer(word);
            end
            count++;
            word = "";
          end
          if (character == "#") break;
        end else begin
          word = {word, string'(character)};
        end
      end
      if (count == 0) continue;

      if (key == "ref_period_s" || key == "vdd" || key == "r1_ohm" || key == "c1_f" || key == "c2_f"
          || key == "window_low_v" || key == "window_high_v" || key == "vset_tau_s" || key == "icp_lsb_a"
          || key == "pump_code") begin
        if (count != 2) $fatal(1, "pll_analog: %s line %0d: %s takes one number", path, line_number, key);
        if (key == "ref_period_s") begin ref_period_s = numbers[1]; seen_scalar[0] = 1; end
        if (key == "vdd") begin vdd = numbers[1]; seen_scalar[1] = 1; end
        if (key == "r1_ohm") begin r1_ohm = numbers[1]; seen_scalar[2] = 1; end
        if (key == "c1_f") begin c1_f = numbers[1]; seen_scalar[3] = 1; end
        if (key == "c2_f") begin c2_f = numbers[1]; seen_scalar[4] = 1; end
        if (key == "window_low_v") begin window_low_v = numbers[1]; seen_scalar[5] = 1; end
        if (key == "window_high_v") begin window_high_v = numbers[1]; seen_scalar[6] = 1; end
        if (key == "vset_tau_s") begin vset_tau_s = numbers[1]; seen_scalar[7] = 1; end
        if (key == "icp_lsb_a") begin icp_lsb_a = numbers[1]; seen_scalar[8] = 1; end
        if (key == "pump_code") begin
          if (!whole[1]) $fatal(1, "pll_analog: %s line %0d: pump_code must be an integer", path, line_number);
          pump_code = $rtoi(numbers[1]);
          seen_scalar[9] = 1;
        end

      end else if (key == "tap") begin
        if (count != 3 || !whole[1] || numbers[1] > 3.0)
          $fatal(1, "pll_analog: %s line %0d: tap takes an index 0 to 3 and a voltage", path, line_number);
        index = 5'($rtoi(numbers[1]));
        tap_v[index[1:0]] = numbers[2];
        seen_tap[index[1:0]] = 1;

      end else if (key == "pump") begin
        if (count != 3) $fatal(1, "pll_analog: %s line %0d: pump takes an offset and a charge", path, line_number);
        if (pump_points == MAX_PUMP_POINTS) $fatal(1, "pll_analog: %s holds over %0d pump points", path, MAX_PUMP_POINTS);
        if (pump_points > 0 && numbers[1] <= pump_offset_s[pump_points - 1])
          $fatal(1, "pll_analog: %s line %0d: pump offsets must rise", path, line_number);
        pump_offset_s[pump_points] = numbers[1];
        pump_charge_c[pump_points] = numbers[2];
        pump_points++;

      end else if (key == "vco") begin
        if (count != 10 || !whole[1] || numbers[1] > 31.0)
          $fatal(1, "pll_analog: %s line %0d: vco takes a code 0 to 31 and four (vctl, frequency) pairs",
                 path, line_number);
        index = 5'($rtoi(numbers[1]));
        for (k = 0; k < 4; k++) begin
          vco_v[index][k] = numbers[2 + 2 * k];
          vco_hz[index][k] = numbers[3 + 2 * k];
          if (vco_hz[index][k] <= 0.0) $fatal(1, "pll_analog: %s line %0d: frequency must be positive", path, line_number);
          if (k > 0 && vco_v[index][k] <= vco_v[index][k - 1])
            $fatal(1, "pll_analog: %s line %0d: vco tap voltages must rise", path, line_number);
        end
        seen_vco[index] = 1;

      end else begin
        $fatal(1, "pll_analog: %s line %0d: unknown item '%s'", path, line_number, key);
      end
    end
    $fclose(file);

    // every item present
    for (k = 0; k < 10; k++)
      if (!seen_scalar[k]) $fatal(1, "pll_analog: %s lacks one of its single-number items (item %0d)", path, k);
    for (k = 0; k < 4; k++)
      if (!seen_tap[k]) $fatal(1, "pll_analog: %s lacks tap %0d", path, k);
    vco_codes = 0;
    for (k = 0; k < 32; k++) vco_codes += int'(seen_vco[k]);
    if (vco_codes == 0) $fatal(1, "pll_analog: %s lists no vco code", path);
    if (pump_points < 2) $fatal(1, "pll_analog: %s holds fewer than two pump points", path);
    if (r1_ohm <= 0.0 || c1_f <= 0.0 || c2_f <= 0.0 || vset_tau_s <= 0.0 || icp_lsb_a <= 0.0 || vdd <= 0.0
        || ref_period_s <= 0.0 || pump_code < 8 || pump_code > 31 || window_low_v >= window_high_v)
      $fatal(1, "pll_analog: %s holds a value out of its range", path);
  endtask

  // A file may list only the codes that a run uses, so the band is checked from the divider's first edge,
  // when the oscillator's cycles start to count, and on every change after it. Before that edge the codes
  // can sit at values that no run uses: the logic drives band 0 until its reset takes effect, and Icarus
  // drives a static band from an int that starts at zero. The oscillator's cycles on an unlisted band
  // before that edge are not counted.
  task automatic check_band();
    if (!seen_vco[band_now]) $fatal(1, "pll_analog: band %0d is selected but %s does not list it", band_now, params_path);
  endtask

  // $realtime is read on its own first, because inside a product Verilator rounds it to the time unit.
  function automatic real now_seconds();
    real now_ps;
    now_ps = $realtime;
    return now_ps * PS;
  endfunction

  // oscillator

  function automatic real frequency(input real volts);
    int k;
    if (pinned_hz != 0.0) return pinned_hz;
    k = 0;
    while (k < 2 && volts > vco_v[band_now][k + 1]) k++;
    return freq_scale * (vco_hz[band_now][k] + (vco_hz[band_now][k + 1] - vco_hz[band_now][k])
                         * (volts - vco_v[band_now][k]) / (vco_v[band_now][k + 1] - vco_v[band_now][k]));
  endfunction

  // filter trajectory

  // vctl and the C1 voltage after dt seconds under the present pump current or vset hold. Between events
  // the pump current is constant, so the total charge rises linearly and the difference across R1 relaxes
  // with R1 C1 C2 / (C1 + C2).
  function automatic real total_charge_after(input real dt);
    return c2_f * vctl + c1_f * v_c1 + pump_a * dt;
  endfunction

  function automatic real difference_after(input real dt);
    real settled;
    settled = pump_a * tau_filter_s / c2_f;
    return settled + (vctl - v_c1 - settled) * $exp(-dt / tau_filter_s);
  endfunction

  function automatic real vctl_after(input real dt);
    if (hold_now) return tap_v[tap_now] + (vctl - tap_v[tap_now]) * $exp(-dt / vset_tau_s);
    return (total_charge_after(dt) + c1_f * difference_after(dt)) / (c1_f + c2_f);
  endfunction

  function automatic real c1_after(input real dt);
    if (hold_now) return tap_v[tap_now] + (v_c1 - tap_v[tap_now]) * $exp(-dt / vset_tau_s);
    return (total_charge_after(dt) - c2_f * difference_after(dt)) / (c1_f + c2_f);
  endfunction

  // The voltage the filter settles to with the pump off, its charge over its capacitance, at now_s. This
  // is the locked loop's mean control voltage: vctl itself carries each pulse's Icp R1 step and its Q / C2
  // after the pulse, which a slipped C2 makes tens of millivolts.
  function automatic real settled_vctl(input real now_s);
    if (hold_now) return vctl_after(now_s - state_s);
    return total_charge_after(now_s - state_s) / (c1_f + c2_f);
  endfunction

  function automatic real frequency_after(input real dt);
    return frequency(vctl_after(dt));
  endfunction

  // Oscillator cycles from dt_start to dt_end after the present state, by Simpson's rule.
  function automatic real cycles_between(input real dt_start, input real dt_end);
    int steps, k;
    real h, total;
    steps = 2 * ($rtoi((dt_end - dt_start) / (2.0 * PHASE_STEP_S)) + 1);
    h = (dt_end - dt_start) / steps;
    total = frequency_after(dt_start) + frequency_after(dt_end);
    for (k = 1; k < steps; k++)
      total += ((k % 2) == 1 ? 4.0 : 2.0) * frequency_after(dt_start + k * h);
    return total * h / 3.0;
  endfunction

  // state update

  task automatic advance_to(input real now_s);
    real dt, volts, cycles;
    dt = now_s - state_s;
    if (dt < 0.0) $fatal(1, "pll_analog: time ran backwards by %g s", -dt);
    if (dt > 0.0) begin
      if (divider_running) check_band();
      cycles = seen_vco[band_now] ? cycles_between(0.0, dt) : 0.0;
      osc_cycles += cycles;
      cycles_left -= cycles;
      pulse_charge_c += pump_a * dt;
      volts = vctl_after(dt);
      v_c1 = c1_after(dt);
      vctl = volts;
      state_s = now_s;
    end
    if (!seen_vco[band_now]) return;
    freq_hz = frequency(vctl);
    if (!(vctl >= 0.0 && vctl <= vdd)) $fatal(1, "pll_analog: vctl %g V is outside the rails at %g s", vctl, now_s);
    if (!(freq_hz > 0.0)) $fatal(1, "pll_analog: the oscillator stopped (%g Hz) at %g s", freq_hz, now_s);
  endtask

  // Time after the present state at which the divider has counted cycles_left oscillator cycles.
  function automatic real divider_delay();
    real counted, reached, step_end, t;
    int k;
    counted = 0.0;
    step_end = 0.0;
    forever begin
      reached = counted + cycles_between(step_end, step_end + PHASE_STEP_S);
      if (reached >= cycles_left) break;
      counted = reached;
      step_end += PHASE_STEP_S;
      if (step_end > LONGEST_CYCLE_S) $fatal(1, "pll_analog: no divider edge within %g s", LONGEST_CYCLE_S);
    end

    // Newton inside the last step
    t = step_end + (cycles_left - counted) / frequency_after(step_end);
    for (k = 0; k < 6; k++)
      t -= (counted + cycles_between(step_end, t) - cycles_left) / frequency_after(t);
    return t;
  endfunction

  task automatic divider_wait(input int mine, input real delay_ps);
    // A zero delay is legal here: it is a divider edge due at the present instant.
    /* verilator lint_off ZERODLY */
    #(delay_ps);
    /* verilator lint_on ZERODLY */
    if (mine == epoch) divider_edge();
  endtask

  // Every event calls this after it has moved the state, and so cancels the edge that was due.
  task automatic schedule_divider();
    real delay;
    if (!divider_running) return;
    epoch++;
    delay = cycles_left > 0.0 ? divider_delay() : 0.0;
    fork
      divider_wait(epoch, delay / PS);
    join_none
  endtask

  // PFD and pump

  function automatic real curve_charge(input real offset_s);
    int k;
    k = 0;
    while (k < pump_points - 2 && offset_s > pump_offset_s[k + 1]) k++;
    return pump_charge_c[k] + (pump_charge_c[k + 1] - pump_charge_c[k])
                              * (offset_s - pump_offset_s[k]) / (pump_offset_s[k + 1] - pump_offset_s[k]);
  endfunction

  task automatic start_pulse(input pfd_state_t direction, input real now_s);
    if (!(trim_now >= 5'd8)) $fatal(1, "pll_analog: the pump runs with trim %0d, outside 8 to 31", trim_now);
    pfd = direction;
    pulse_start_s = now_s;
    pulse_charge_c = 0.0;
    pump_a = (direction == PFD_UP ? 1.0 : -1.0) * icp_lsb_a * trim_now;
  endtask

  // The pump runs at its nominal current while the pulse lasts, and its end puts the rest of the measured
  // charge for that offset onto C2 at once. Mismatch, the reset overlap and the curve's bend are a few
  // percent of the charge, so the timing of that rest hardly matters.
  task automatic end_pulse(input real offset_s);
    vctl += (curve_charge(offset_s) * trim_now / pump_code - pulse_charge_c) / c2_f;
    pulse_charge_c = 0.0;
    pump_a = 0.0;
    pfd = PFD_IDLE;
  endtask

  task automatic reference_edge();
    real now_s;
    now_s = now_seconds();
    advance_to(now_s);
    last_ref_edge_s = now_s;
    if (!hold_now) begin
      case (pfd)
        PFD_IDLE: start_pulse(PFD_UP, now_s);
        PFD_DOWN: end_pulse(pulse_start_s - now_s);
        default: ;
      endcase
    end
    if (edge_file != 0) $fwrite(edge_file, "R %.15e %.9f %.9e\n", last_ref_edge_s, vctl, osc_cycles);
    schedule_divider();
  endtask

  task automatic divider_edge();
    real now_s;
    now_s = now_seconds();
    advance_to(now_s);
    last_div_edge_s = now_s;

    // The ratio in force is the one the modulator set one edge earlier, as the divider takes its
    // modulus bits before its cycle ends. With n4 low the divider runs three cells, 8 plus n2..n0.
    divide_by = ratio[4] ? int'(ratio) : 8 + int'(ratio[2:0]);
    cycles_left += divide_by;
    fdiv = 1'b1;
    if (!hold_now) begin
      case (pfd)
        PFD_IDLE: start_pulse(PFD_DOWN, now_s);
        PFD_UP: end_pulse(now_s - pulse_start_s);
        default: ;
      endcase
    end
    if (edge_file != 0) $fwrite(edge_file, "D %.15e %0d\n", last_div_edge_s, divide_by);
    schedule_divider();
    fork
      divider_fall(0.5 * divide_by / freq_hz / PS);
    join_none
  endtask

  task automatic divider_fall(input real delay_ps);
    /* verilator lint_off ZERODLY */
    #(delay_ps);
    /* verilator lint_on ZERODLY */
    fdiv = 1'b0;
  endtask

  task automatic code_change();
    advance_to(now_seconds());
    band_now = band;
    if (divider_running) check_band();
    trim_now = trim;
    tap_now = tap;
    hold_now = hold;
    if (hold_now) begin
      pfd = PFD_IDLE;
      pump_a = 0.0;
      pulse_charge_c = 0.0;
    end else if (pfd != PFD_IDLE) begin
      pump_a = (pfd == PFD_UP ? 1.0 : -1.0) * icp_lsb_a * trim_now;
    end
    advance_to(now_seconds());
    schedule_divider();
  endtask

  // start

  initial begin
    real start_v;
    fdiv = 1'b0;
    // Icarus starts the codes unknown until the driver's first assignment.
    /* verilator lint_off UNUSEDLOOP */
    while ((^{band, trim, hold, tap}) === 1'bx) @(band, trim, hold, tap);
    /* verilator lint_on UNUSEDLOOP */
    band_now = band;
    trim_now = trim;
    tap_now = tap;
    hold_now = hold;
    load_parameters();
    tau_filter_s = r1_ohm * c1_f * c2_f / (c1_f + c2_f);
    if (!$value$plusargs("vctl0=%f", start_v)) start_v = tap_v[1];
    if ($test$plusargs("freq_scale=")) void'($value$plusargs("freq_scale=%f", freq_scale));
    if ($test$plusargs("pinned_hz=")) void'($value$plusargs("pinned_hz=%f", pinned_hz));
    vctl = start_v;
    v_c1 = start_v;
    pump_a = 0.0;
    pulse_charge_c = 0.0;
    pfd = PFD_IDLE;
    state_s = now_seconds();
    osc_cycles = 0.0;
    last_ref_edge_s = 0.0;
    last_div_edge_s = 0.0;
    epoch = 0;

    cycles_left = 0.0;

    edge_file = 0;
    phase_file = 0;
    if ($value$plusargs("edge_trace=%s", trace_path)) begin
      edge_file = $fopen(trace_path, "w");
      if (edge_file == 0) $fatal(1, "pll_analog: cannot write %s", trace_path);
    end
    if ($value$plusargs("phase_trace=%s", trace_path)) begin
      if (!$value$plusargs("phase_step_s=%f", phase_step_s) || !(phase_step_s > 0.0))
        $fatal(1, "pll_analog: +phase_trace needs a positive +phase_step_s");
      phase_file = $fopen(trace_path, "w");
      if (phase_file == 0) $fatal(1, "pll_analog: cannot write %s", trace_path);
    end
    loaded = 1;
    advance_to(state_s);

    // The divider starts with an edge at a chosen time, so a bench can start the loop at a known phase.
    if (!$value$plusargs("first_divider_s=%f", first_divider_s)) first_divider_s = 0.0;
    /* verilator lint_off ZERODLY */
    #(first_divider_s / PS - now_seconds() / PS);
    /* verilator lint_on ZERODLY */
    advance_to(now_seconds());
    cycles_left = 0.0;
    divider_running = 1;
    check_band();
    schedule_divider();
  end

  // events

  always @(posedge refclk) if (loaded) reference_edge();

  always @(band, trim, hold, tap) if (loaded) code_change();

  initial begin
    #1;
    if (phase_file != 0) begin
      forever begin
        /* verilator lint_off ZERODLY */
        #(phase_step_s / PS);
        /* verilator lint_on ZERODLY */
        advance_to(now_seconds());
        $fwrite(phase_file, "%.15e %.12e %.9f\n", now_seconds(), osc_cycles, vctl);
      end
    end
  end

endmodule
