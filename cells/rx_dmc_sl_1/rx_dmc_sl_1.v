// rx_dmc_sl_1: double-mirror-compensated receiver with sleep. Y follows A against VREF while SLEEP is low,
// and is held low in sleep; in this functional model A is a logic level. Its specify block comes with the Liberty.
module rx_dmc_sl_1 (
  input A,
  input SLEEP,
  output Y
`ifdef USE_POWER_PINS
  ,
  inout VDD,
  inout VSS,
  inout VREF
`endif
);
  assign Y = A & !SLEEP;
endmodule
