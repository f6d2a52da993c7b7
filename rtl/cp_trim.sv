`timescale 1ps/1fs

// Pump trim for an 8 MHz crossover. The divider edges are counted for 2048 reference cycles with
// vctl held at mid - 40 mV and then at mid + 40 mV, and the count difference d is the divided
// oscillator gain, so the trim is round(constant / d), clamped to 8 to 31. The rounding divide
// counts how often 2d fits into 2 constant + d, one subtraction a cycle, and stops at 31. Like the band
// search, the trim runs while run is high and starts afresh each time it rises.

module cp_trim #(
  parameter int SETTLE_CYCLES = 320
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [15:0] fdiv_count,
  input  logic [15:0] constant,
  output logic [4:0]  trim,
  output logic [1:0]  tap,
  output logic [15:0] difference,
  output logic        done
);

  localparam logic [15:0] COUNT_CYCLES = 16'd2048;
  localparam logic [4:0]  TRIM_LOW     = 5'd8;
  localparam logic [4:0]  TRIM_HIGH    = 5'd31;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DIVIDE, FINISHED} phase_t;

  phase_t      phase;
  logic        second;
  logic [15:0] timer, start_count, low_count;
  logic [17:0] remainder, divisor;
  logic [4:0]  quotient;
  logic [15:0] counted;

  assign counted = fdiv_count - start_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      second      <= 1'b0;
      timer       <= '0;
      start_count <= '0;
      low_count   <= '0;
      difference  <= '0;
      remainder   <= '0;
      divisor     <= '0;
      quotient    <= '0;
      trim        <= 5'd19;
      tap         <= 2'd1;
      done        <= 1'b0;
    end else if (!run) begin
      phase <= IDLE;
      done  <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE: begin
          phase  <= SETTLE;
          second <= 1'b0;
          tap    <= 2'd1;
          timer  <= '0;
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
          if (timer == COUNT_CYCLES - 16'd1) begin
            timer <= '0;
            if (!second) begin
              phase     <= SETTLE;
              second    <= 1'b1;
              low_count <= counted;
              tap       <= 2'd2;
            end else begin
              phase      <= DIVIDE;
              difference <= counted - low_count;
              remainder  <= {1'b0, constant, 1'b0} + {2'd0, counted - low_count};
              divisor    <= {1'b0, counted - low_count, 1'b0};
              quotient   <= '0;
            end
          end
        end

        // A difference that is zero or negative (as a signed count) leaves no gain to trim for,
        // and ends at the highest code as round(constant / d) does when d falls towards zero.
        DIVIDE: begin
          if (difference == '0 || difference[15] || quotient == TRIM_HIGH || remainder < divisor) begin
            phase <= FINISHED;
            done  <= 1'b1;
            tap   <= 2'd1;
            if (difference == '0 || difference[15]) trim <= TRIM_HIGH;
            else if (quotient < TRIM_LOW)           trim <= TRIM_LOW;
            else                                    trim <= quotient;
          end else begin
            remainder <= remainder - divisor;
            quotient  <= quotient + 5'd1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
