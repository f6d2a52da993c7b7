// mash3 for ngspice d_cosim, with the channel fixed when the library is built

module mash3_cosim #(
  parameter int N_INT  = 16,
  parameter int N_FRAC = 5592405
) (
  input  logic [1:0] control,
  output logic [4:0] ratio
);

  // vlnggen reorders ports, so the pins travel as one vector each way (control = {rst_n, clk})
  mash3 modulator (
    .clk    (control[0]),
    .rst_n  (control[1]),
    .hold   (1'b0),
    .n_int  (5'(N_INT)),
    .n_frac (24'(N_FRAC)),
    .ratio  (ratio)
  );

endmodule
