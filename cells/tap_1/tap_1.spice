* tap_1: well and substrate ties only, so the schematic holds no device
.subckt tap_1 VDD VSS VREF
.ends tap_1
