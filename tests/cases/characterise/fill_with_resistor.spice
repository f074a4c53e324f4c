* fill_1 with a resistor between two of its ports, which conducts at DC
.subckt fill_1 VDD VSS VREF
Cw0 VDD VSS 1.7e-16
R0 VDD VSS 1e6
.ends fill_1
