`timescale 1ps/1fs

// Register block on the synchronous bus. A channel outside 12.8 to 19.2 sets chan_err and leaves the
// applied channel as it was, and a good channel write clears the flag. A write to control, channel or
// the trim constant while enabled asks the sequencer to calibrate again. Unknown addresses read zero.

module pll_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [31:0] wdata,
  input  logic        we,
  output logic [31:0] rdata,

  output logic        enable,
  output logic        band_force,
  output logic        trim_force,
  output logic [4:0]  band_value,
  output logic [4:0]  trim_value,
  output logic [4:0]  n_int,
  output logic [23:0] n_frac,
  output logic [15:0] trim_constant,
  output logic        restart,

  input  logic        locked,
  input  logic        cal_fail,
  input  logic        fdiv_missing,
  input  logic [2:0]  state,
  input  logic [4:0]  band,
  input  logic [4:0]  trim,
  input  logic [15:0] difference,
  input  logic [7:0]  phase
);

  localparam logic [3:0] CONTROL  = 4'd0;
  localparam logic [3:0] CHANNEL  = 4'd1;
  localparam logic [3:0] STATUS   = 4'd2;
  localparam logic [3:0] CONSTANT = 4'd3;
  localparam logic [3:0] MEASURE  = 4'd4;

  // 12.8 and 19.2 as n_int and n_frac, rounded inwards
  localparam logic [28:0] CHANNEL_LOW  = {5'd12, 24'd13421773};
  localparam logic [28:0] CHANNEL_HIGH = {5'd19, 24'd3355443};

  logic        chan_err;
  logic        channel_good;
  logic [31:0] read_word;

  assign channel_good = wdata[31:29] == 3'd0 && wdata[28:0] >= CHANNEL_LOW && wdata[28:0] <= CHANNEL_HIGH;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      band_force    <= 1'b0;
      trim_force    <= 1'b0;
      band_value    <= 5'd16;
      trim_value    <= 5'd19;
      n_int         <= 5'd16;
      n_frac        <= 24'd0;
      trim_constant <= 16'd2500;
      chan_err      <= 1'b0;
      restart       <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (we) begin
        case (addr)
          CONTROL: begin
            enable     <= wdata[0];
            band_force <= wdata[1];
            trim_force <= wdata[2];
            band_value <= wdata[12:8];
            trim_value <= wdata[20:16];
            restart    <= wdata[0];
          end
          CHANNEL: begin
            chan_err <= !channel_good;
            if (channel_good) begin
              n_int   <= wdata[28:24];
              n_frac  <= wdata[23:0];
              restart <= enable;
            end
          end
          CONSTANT: begin
            trim_constant <= wdata[15:0];
            restart       <= enable;
          end
          default: ;
        endcase
      end
    end
  end

  // reads, one cycle after the address
  always_comb begin
    case (addr)
      CONTROL:  read_word = {11'd0, trim_value, 3'd0, band_value, 5'd0, trim_force, band_force, enable};
      CHANNEL:  read_word = {3'd0, n_int, n_frac};
      STATUS:   read_word = {11'd0, trim, 3'd0, band, 1'b0, state, fdiv_missing, chan_err, cal_fail, locked};
      CONSTANT: read_word = {16'd0, trim_constant};
      MEASURE:  read_word = {8'd0, phase, difference};
      default:  read_word = 32'd0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= 32'd0;
    else        rdata <= read_word;
  end

endmodule
