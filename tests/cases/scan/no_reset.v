// sdfrbp_1 by hand whose reset never acts
module sdfrbp_1 (input D, input SI, input SE, input CLK, input RESET_B, output reg Q, output Q_N);
  always @(posedge CLK)
    Q <= SE ? SI : D;

  assign Q_N = ~Q;
endmodule
