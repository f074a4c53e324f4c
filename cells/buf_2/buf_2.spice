* buf_2: two inverters in series
.subckt buf_2 A X VDD VSS VREF
XN1 N1 A VSS VSS sg13_lv_nmos w=1.24u l=0.13u ng=1
XP1 N1 A VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN2 X N1 VSS VSS sg13_lv_nmos w=1.24u l=0.13u ng=1
XP2 X N1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
.ends buf_2
