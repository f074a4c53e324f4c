// A behavioural sdfrbp_1 model for the scan runner's tests whose reset never acts
module sdfrbp_1 (input D, input SI, input SE, input CLK, input RESET_B, output reg Q, output Q_N);
  always @(posedge CLK)
    Q <= SE ? SI : D;

  assign Q_N = ~Q;
endmodule
