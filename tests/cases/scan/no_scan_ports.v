// A behavioural sdfrbp_1 model for the scan runner's tests without SI and SE, which the testbench connects
module sdfrbp_1 (input D, input CLK, input RESET_B, output reg Q, output Q_N);
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= D;

  assign Q_N = ~Q;
endmodule
