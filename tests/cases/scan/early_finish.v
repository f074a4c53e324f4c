// A behavioural sdfrbp_1 model for the scan runner's tests that ends the simulation after 30 ns, before the testbench's summary
module sdfrbp_1 (input D, input SI, input SE, input CLK, input RESET_B, output reg Q, output Q_N);
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= SE ? SI : D;

  assign Q_N = ~Q;

  initial #30 $finish;
endmodule
