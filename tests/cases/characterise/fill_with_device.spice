* fill_1 ports with a transistor between the rails, which a cell with no function must not hold
.subckt fill_1 VDD VSS VREF
Cw0 VDD VSS 1.7e-16
X0 VSS VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends fill_1
