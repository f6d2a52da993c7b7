`timescale 1ps/1fs

// Start-up sequencer. With enable set it holds the PFD and the modulator at the preset band and trim
// while the channel word crosses to the fdiv domain, releases the modulator, then runs the band search
// and the pump trim (each skipped when its code is forced), closes the loop and waits for lock.
// A band search that finds no band holding the channel raises cal_fail and holds the loop open, and loss
// of lock or a restart from the register block calibrates again from the preset. The modulator's hold is a
// four-phase handshake with the fdiv side, raised once the last release has been seen there and dropped
// once the hold itself has been seen, so no fdiv cycle is too long for it. A divider that gives no edge
// for FDIV_TIMEOUT reference cycles, or a preset whose crossing takes that long, ends in the fail state
// with fdiv_missing set.

module pll_seq #(
  parameter int SETTLE_CYCLES = 320
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       band_force,
  input  logic       trim_force,
  input  logic [4:0] band_value,
  input  logic [4:0] trim_value,
  input  logic       channel_loaded,
  input  logic       modulator_held,
  input  logic       fdiv_seen,

  output logic       search_run,
  input  logic [4:0] search_band,
  input  logic [1:0] search_tap,
  input  logic       search_done,
  input  logic       search_fail,

  output logic       trim_run,
  input  logic [4:0] trim_code,
  input  logic [1:0] trim_tap,
  input  logic       trim_done,

  output logic       lock_run,
  input  logic       lock_locked,
  input  logic       lock_lost,

  output logic [2:0] state,
  output logic [4:0] band,
  output logic [4:0] trim,
  output logic       hold,
  output logic [1:0] tap,
  output logic       modulator_hold,
  output logic       locked,
  output logic       cal_fail,
  output logic       fdiv_missing
);

  localparam logic [4:0] PRESET_BAND = 5'd16;
  localparam logic [4:0] PRESET_TRIM = 5'd19;
  localparam logic [4:0] TRIM_LOW    = 5'd8;

  // The slowest legitimate fdiv cycle is ratio 23 at the lowest band's low end, 1.74 GHz at the slow
  // cold crossing, 13.2 ns or 3.3 reference cycles. The preset's handshakes take at most about six fdiv
  // cycles and six reference cycles, 26 reference cycles in all, so 128 leaves a margin of five.
  localparam int FDIV_TIMEOUT = 128;
  localparam int QUIET_BITS   = $clog2(FDIV_TIMEOUT);
  localparam logic [QUIET_BITS-1:0] QUIET_LAST = QUIET_BITS'(FDIV_TIMEOUT - 1);

  typedef enum logic [2:0] {
    IDLE      = 3'd0,
    PRESET    = 3'd1,
    SEARCH    = 3'd2,
    TRIM      = 3'd3,
    CLOSE     = 3'd4,
    LOCK_WAIT = 3'd5,
    LOCKED    = 3'd6,
    FAIL      = 3'd7
  } state_t;

  state_t      current;
  logic [15:0] timer;
  logic [4:0]  band_chosen, trim_chosen;
  logic        hold_wanted, hold_taken;
  logic        crossing, starved;
  logic [QUIET_BITS-1:0] quiet;

  assign state       = current;
  assign crossing    = current == PRESET && timer == '0;
  assign hold_wanted = current == IDLE || crossing;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current        <= IDLE;
      timer          <= '0;
      band_chosen    <= PRESET_BAND;
      trim_chosen    <= PRESET_TRIM;
      search_run     <= 1'b0;
      trim_run       <= 1'b0;
      band           <= PRESET_BAND;
      trim           <= PRESET_TRIM;
      hold           <= 1'b1;
      tap            <= 2'd1;
      modulator_hold <= 1'b1;
      hold_taken     <= 1'b0;
      lock_run       <= 1'b0;
      locked         <= 1'b0;
      cal_fail       <= 1'b0;
      quiet          <= '0;
      starved        <= 1'b0;
      fdiv_missing   <= 1'b0;
    end else begin
      if (!enable) begin
        current <= IDLE;
        quiet   <= '0;
        starved <= 1'b0;
      end else if (restart || (current == LOCKED && lock_lost) || current == IDLE) begin
        // A loss of lock keeps the count, so that a divider that stops in lock fails the same time after its last edge.
        if (restart || current == IDLE) quiet <= '0;
        starved     <= 1'b0;
        current     <= PRESET;
        timer       <= '0;
        hold_taken  <= 1'b0;
        band_chosen <= band_force ? band_value : PRESET_BAND;
        trim_chosen <= trim_force ? (trim_value < TRIM_LOW ? TRIM_LOW : trim_value) : PRESET_TRIM;
      end else begin
        if (modulator_hold && modulator_held) hold_taken <= 1'b1;

        case (current)
          // modulator held until the hold and the channel word have crossed, then a settling wait
          PRESET: begin
            if ((channel_loaded && hold_taken) || timer != '0) timer <= timer + 16'd1;
            if (timer == 16'(SETTLE_CYCLES - 1)) begin
              timer <= '0;
              if (!band_force) begin
                current <= SEARCH;
              end else if (!trim_force) begin
                current <= TRIM;
              end else begin
                current <= CLOSE;
              end
            end
          end

          SEARCH: begin
            if (search_done) begin
              if (search_fail) begin
                current <= FAIL;
              end else begin
                band_chosen <= search_band;
                if (!trim_force) begin
                  current <= TRIM;
                end else begin
                  current <= CLOSE;
                end
              end
            end
          end

          TRIM: begin
            if (trim_done) begin
              trim_chosen <= trim_code;
              current     <= CLOSE;
            end
          end

          CLOSE:     current <= LOCK_WAIT;
          LOCK_WAIT: if (lock_locked) current <= LOCKED;
          default: ;
        endcase

        // Divider watchdog. An edge during the preset's crossing does not clear the count, so the
        // crossing itself has the same limit as a gap between edges.
        if (current == FAIL || (fdiv_seen && !crossing)) begin
          quiet <= '0;
        end else if (quiet == QUIET_LAST) begin
          current <= FAIL;
          starved <= 1'b1;
        end else begin
          quiet <= quiet + 1'b1;
        end
      end

      // registered outputs to the analog blocks
      case (current)
        SEARCH:  begin band <= search_band; tap <= search_tap; end
        TRIM:    begin band <= band_chosen; tap <= trim_tap; end
        default: begin band <= band_chosen; tap <= 2'd1; end
      endcase
      trim           <= trim_chosen;
      hold           <= !(current == CLOSE || current == LOCK_WAIT || current == LOCKED);
      modulator_hold <= hold_wanted && (modulator_hold || !modulator_held);
      search_run     <= current == SEARCH;
      trim_run       <= current == TRIM;
      lock_run       <= current == LOCK_WAIT || current == LOCKED;
      locked         <= current == LOCKED;
      cal_fail       <= current == FAIL;
      fdiv_missing   <= starved;
    end
  end

endmodule
