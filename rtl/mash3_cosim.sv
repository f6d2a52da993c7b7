`timescale 1ps/1fs

// mash3 for ngspice d_cosim, with the channel fixed when the library is built

module mash3_cosim #(
  parameter int N_INT  = 16,
  parameter int N_FRAC = 5592405
) (
  input  logic [1:0] control,
  output logic [4:0] ratio
);

  // The shadow copy starts at the built channel and no request ever toggles, so the
  // sequence runs from the first edge after reset exactly as without the handshake.
  logic unused_ack, unused_hold_ack;

  // vlnggen reorders ports, so the pins travel as one vector each way (control = {rst_n, clk})
  mash3 #(
    .RESET_N_INT  (5'(N_INT)),
    .RESET_N_FRAC (24'(N_FRAC))
  ) modulator (
    .clk             (control[0]),
    .rst_n           (control[1]),
    .hold            (1'b0),
    .channel_request (1'b0),
    .n_int           (5'(N_INT)),
    .n_frac          (24'(N_FRAC)),
    .channel_ack     (unused_ack),
    .hold_ack        (unused_hold_ack),
    .ratio           (ratio)
  );

endmodule
