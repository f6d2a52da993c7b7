`timescale 1ps/1fs

// mash3_cosim with its one control vector, printing the ratio after every clock edge

module tb_mash3_cosim;

  parameter int N_INT  = 16;
  parameter int N_FRAC = 5592405;

  logic [1:0] control = 2'b10;
  logic [4:0] ratio;

  mash3_cosim #(.N_INT(N_INT), .N_FRAC(N_FRAC)) dut (
    .control (control),
    .ratio   (ratio)
  );

  initial begin
    #100 control[1] = 1'b0;
    #900 $display("reset %0d", ratio);
    control[1] = 1'b1;
    repeat (512) begin
      #2000 control[0] = 1'b1;
      #1000 $display("run %0d", ratio);
      #1000 control[0] = 1'b0;
    end
    $finish;
  end

endmodule
