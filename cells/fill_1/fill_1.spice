* fill_1: rails and wells only, so the schematic holds no device
.subckt fill_1 VDD VSS VREF
.ends fill_1
