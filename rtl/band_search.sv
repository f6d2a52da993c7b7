`timescale 1ps/1fs

// Oscillator band search with vctl held on the vset taps and the modulator running on the whole
// channel word, so a band on target gives exactly 256 divider edges in 256 reference cycles.
// A binary search on the mid-window count (128 cycles at each of the two middle taps) finds the
// highest code at or below the target, and that code and the next are then counted at the window
// ends. A code holds the channel when its low end is two counts under the target and its high end
// two counts over, and of two that hold, the one nearer its centre is kept. The search runs while run
// is high and starts afresh each time it rises, so an interrupted search leaves no result behind.

module band_search #(
  parameter int SETTLE_CYCLES = 320
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [15:0] fdiv_count,
  output logic [4:0]  band,
  output logic [1:0]  tap,
  output logic        done,
  output logic        fail
);

  localparam logic [15:0] TARGET = 16'd256;
  localparam logic [15:0] MARGIN = 16'd2;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE, FINISHED} phase_t;

  phase_t      phase;
  logic        checking;
  logic        second;
  logic        candidate;
  logic [2:0]  bit_index;
  logic [4:0]  code;
  logic [15:0] timer, start_count, first_count, measured;
  logic [15:0] count_length;
  logic        lower_holds;
  logic [15:0] lower_distance;

  logic [15:0] mid_count;
  logic [4:0]  kept;
  logic        upper_exists;
  logic        holds;
  logic [15:0] distance;

  assign count_length = checking ? 16'd256 : 16'd128;
  assign mid_count    = first_count + measured;
  assign kept         = mid_count <= TARGET ? band : code;
  assign upper_exists = code != 5'd31;
  assign holds        = first_count + MARGIN <= TARGET && measured >= TARGET + MARGIN;
  assign distance     = first_count + measured >= 2 * TARGET ? first_count + measured - 2 * TARGET
                                                             : 2 * TARGET - first_count - measured;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= IDLE;
      checking       <= 1'b0;
      second         <= 1'b0;
      candidate      <= 1'b0;
      bit_index      <= 3'd4;
      code           <= 5'd0;
      band           <= 5'd16;
      tap            <= 2'd1;
      timer          <= '0;
      start_count    <= '0;
      first_count    <= '0;
      measured       <= '0;
      lower_holds    <= 1'b0;
      lower_distance <= '0;
      done           <= 1'b0;
      fail           <= 1'b0;
    end else if (!run) begin
      phase <= IDLE;
      done  <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE: begin
          phase     <= SETTLE;
          checking  <= 1'b0;
          second    <= 1'b0;
          candidate <= 1'b0;
          bit_index <= 3'd4;
          code      <= 5'd0;
          band      <= 5'd16;
          tap       <= 2'd1;
          timer     <= '0;
          fail      <= 1'b0;
        end

        // vset settling after the tap change
        SETTLE: begin
          timer <= timer + 16'd1;
          if (timer == 16'(SETTLE_CYCLES - 1)) begin
            phase       <= COUNT;
            timer       <= '0;
            start_count <= fdiv_count;
          end
        end

        COUNT: begin
          timer <= timer + 16'd1;
          if (timer == count_length - 16'd1) begin
            phase    <= DECIDE;
            measured <= fdiv_count - start_count;
          end
        end

        DECIDE: begin
          phase <= SETTLE;
          timer <= '0;
          if (!second) begin
            first_count <= measured;
            second      <= 1'b1;
            tap         <= checking ? 2'd3 : 2'd2;
          end else begin
            second <= 1'b0;

            // binary search on the mid-window count
            if (!checking) begin
              code <= kept;
              if (bit_index == 3'd0) begin
                checking  <= 1'b1;
                candidate <= 1'b0;
                band      <= kept;
                tap       <= 2'd0;
              end else begin
                bit_index <= bit_index - 3'd1;
                band      <= kept | (5'd1 << (bit_index - 3'd1));
                tap       <= 2'd1;
              end

            // window-end check of the lower code, then of the upper
            end else if (!candidate) begin
              lower_holds    <= holds;
              lower_distance <= distance;
              if (upper_exists) begin
                candidate <= 1'b1;
                band      <= code + 5'd1;
                tap       <= 2'd0;
              end else begin
                phase <= FINISHED;
                done  <= 1'b1;
                fail  <= !holds;
                band  <= code;
                tap   <= 2'd1;
              end
            end else begin
              phase <= FINISHED;
              done  <= 1'b1;
              fail  <= !lower_holds && !holds;
              band  <= holds && (!lower_holds || distance < lower_distance) ? code + 5'd1 : code;
              tap   <= 2'd1;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
