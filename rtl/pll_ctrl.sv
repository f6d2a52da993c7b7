`timescale 1ps/1fs

// Control logic of the PLL. Everything runs on refclk except the modulator and the divider edge
// counter, which run on fdiv. The counter crosses to refclk in Gray code, so each sample is within
// one edge of the true count, and the band search, the pump trim and the lock detector take their
// counts as differences of those samples. The channel word crosses with a toggle handshake, and the
// modulator's hold stays up until the modulator's acknowledge has come back through two flip-flops.

module pll_ctrl #(
  parameter int SETTLE_CYCLES = 320
) (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic        fdiv,
  input  logic [3:0]  addr,
  input  logic [31:0] wdata,
  input  logic        we,
  output logic [31:0] rdata,
  output logic [4:0]  band,
  output logic [4:0]  trim,
  output logic        hold,
  output logic [1:0]  tap,
  output logic [4:0]  ratio,
  output logic        locked,
  output logic        cal_fail
);

  localparam logic [4:0]  RESET_N_INT  = 5'd16;
  localparam logic [23:0] RESET_N_FRAC = 24'd0;

  logic [1:0]  refclk_reset, fdiv_reset;
  logic        reset_n, fdiv_reset_n;

  logic [15:0] fdiv_binary, fdiv_gray, gray_meta, gray_sync, fdiv_count, gray_decoded;
  logic [3:0]  fdiv_last;
  logic        fdiv_seen, fdiv_missing;

  logic        enable, band_force, trim_force, restart;
  logic [4:0]  band_value, trim_value, n_int;
  logic [23:0] n_frac;
  logic [15:0] trim_constant;
  logic [2:0]  state;

  logic [4:0]  staged_int;
  logic [23:0] staged_frac;
  logic        channel_request, channel_ack, ack_meta, ack_sync, channel_idle, channel_loaded;

  logic        search_run, search_done, search_fail;
  logic [4:0]  search_band;
  logic [1:0]  search_tap;
  logic        trim_run, trim_done;
  logic [4:0]  trim_code;
  logic [1:0]  trim_tap;
  logic [15:0] trim_difference;
  logic        lock_run, lock_locked, lock_lost;
  logic signed [7:0] lock_phase;
  logic        modulator_hold, hold_ack, hold_ack_meta, modulator_held;

  // reset synchronizers, asynchronous assert
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) refclk_reset <= '0;
    else        refclk_reset <= {refclk_reset[0], 1'b1};
  end

  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n) fdiv_reset <= '0;
    else        fdiv_reset <= {fdiv_reset[0], 1'b1};
  end

  assign reset_n      = refclk_reset[1];
  assign fdiv_reset_n = fdiv_reset[1];

  // divider edge counter
  always_ff @(posedge fdiv or negedge fdiv_reset_n) begin
    if (!fdiv_reset_n) begin
      fdiv_binary <= '0;
      fdiv_gray   <= '0;
    end else begin
      fdiv_binary <= fdiv_binary + 16'd1;
      fdiv_gray   <= (fdiv_binary + 16'd1) ^ ((fdiv_binary + 16'd1) >> 1);
    end
  end

  always_comb begin
    for (int i = 0; i < 16; i++) gray_decoded[i] = ^(gray_sync >> i);
  end

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      gray_meta  <= '0;
      gray_sync  <= '0;
      fdiv_count <= '0;
      fdiv_last  <= '0;
    end else begin
      gray_meta  <= fdiv_gray;
      gray_sync  <= gray_meta;
      fdiv_count <= gray_decoded;
      fdiv_last  <= fdiv_count[3:0];
    end
  end

  // The low four bits show every edge, because fdiv gives at most three edges a reference cycle.
  assign fdiv_seen = fdiv_count[3:0] != fdiv_last;

  // Channel sender. The staged word changes only while no request is outstanding, and the
  // request toggles on the same edge, so the fdiv side copies a word that has stood still.
  assign channel_idle   = ack_sync == channel_request;
  assign channel_loaded = channel_idle && staged_int == n_int && staged_frac == n_frac;

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      staged_int      <= RESET_N_INT;
      staged_frac     <= RESET_N_FRAC;
      channel_request <= 1'b0;
      ack_meta        <= 1'b0;
      ack_sync        <= 1'b0;
    end else begin
      ack_meta <= channel_ack;
      ack_sync <= ack_meta;
      if (channel_idle && !channel_loaded) begin
        staged_int      <= n_int;
        staged_frac     <= n_frac;
        channel_request <= !channel_request;
      end
    end
  end

  // modulator hold acknowledge
  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      hold_ack_meta  <= 1'b0;
      modulator_held <= 1'b0;
    end else begin
      hold_ack_meta  <= hold_ack;
      modulator_held <= hold_ack_meta;
    end
  end

  pll_regs registers (
    .clk           (refclk),
    .rst_n         (reset_n),
    .addr          (addr),
    .wdata         (wdata),
    .we            (we),
    .rdata         (rdata),
    .enable        (enable),
    .band_force    (band_force),
    .trim_force    (trim_force),
    .band_value    (band_value),
    .trim_value    (trim_value),
    .n_int         (n_int),
    .n_frac        (n_frac),
    .trim_constant (trim_constant),
    .restart       (restart),
    .locked        (locked),
    .cal_fail      (cal_fail),
    .fdiv_missing  (fdiv_missing),
    .state         (state),
    .band          (band),
    .trim          (trim),
    .difference    (trim_difference),
    .phase         (lock_phase)
  );

  pll_seq #(.SETTLE_CYCLES(SETTLE_CYCLES)) sequencer (
    .clk            (refclk),
    .rst_n          (reset_n),
    .enable         (enable),
    .restart        (restart),
    .band_force     (band_force),
    .trim_force     (trim_force),
    .band_value     (band_value),
    .trim_value     (trim_value),
    .channel_loaded (channel_loaded),
    .modulator_held (modulator_held),
    .fdiv_seen      (fdiv_seen),
    .search_run     (search_run),
    .search_band    (search_band),
    .search_tap     (search_tap),
    .search_done    (search_done),
    .search_fail    (search_fail),
    .trim_run       (trim_run),
    .trim_code      (trim_code),
    .trim_tap       (trim_tap),
    .trim_done      (trim_done),
    .lock_run       (lock_run),
    .lock_locked    (lock_locked),
    .lock_lost      (lock_lost),
    .state          (state),
    .band           (band),
    .trim           (trim),
    .hold           (hold),
    .tap            (tap),
    .modulator_hold (modulator_hold),
    .locked         (locked),
    .cal_fail       (cal_fail),
    .fdiv_missing   (fdiv_missing)
  );

  band_search #(.SETTLE_CYCLES(SETTLE_CYCLES)) search (
    .clk        (refclk),
    .rst_n      (reset_n),
    .run        (search_run),
    .fdiv_count (fdiv_count),
    .band       (search_band),
    .tap        (search_tap),
    .done       (search_done),
    .fail       (search_fail)
  );

  cp_trim #(.SETTLE_CYCLES(SETTLE_CYCLES)) pump_trim (
    .clk        (refclk),
    .rst_n      (reset_n),
    .run        (trim_run),
    .fdiv_count (fdiv_count),
    .constant   (trim_constant),
    .trim       (trim_code),
    .tap        (trim_tap),
    .difference (trim_difference),
    .done       (trim_done)
  );

  lock_detect detector (
    .clk        (refclk),
    .rst_n      (reset_n),
    .run        (lock_run),
    .fdiv_count (fdiv_count),
    .locked     (lock_locked),
    .lost       (lock_lost),
    .phase      (lock_phase)
  );

  mash3 #(
    .RESET_N_INT  (RESET_N_INT),
    .RESET_N_FRAC (RESET_N_FRAC)
  ) modulator (
    .clk             (fdiv),
    .rst_n           (fdiv_reset_n),
    .hold            (modulator_hold),
    .channel_request (channel_request),
    .n_int           (staged_int),
    .n_frac          (staged_frac),
    .channel_ack     (channel_ack),
    .hold_ack        (hold_ack),
    .ratio           (ratio)
  );

endmodule
