* fill_4: rails and wells only, so the schematic holds no device
.subckt fill_4 VDD VSS VREF
.ends fill_4
