// A behavioural sdfrbp_1 model for the scan runner's tests whose Q_N feeds back on itself with no delay once reset is released, so that
// simulated time stops
module sdfrbp_1 (input D, input SI, input SE, input CLK, input RESET_B, output reg Q, output reg Q_N);
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= SE ? SI : D;

  always @(Q or Q_N or RESET_B)
    Q_N <= RESET_B ? ~Q_N : ~Q;
endmodule
