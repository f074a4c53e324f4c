// tap_1: well and substrate ties, with no logic
module tap_1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
  inout VREF
`endif
);
endmodule
