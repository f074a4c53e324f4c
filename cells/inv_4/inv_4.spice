* inv_4: inverter, two fingers each, Y on the shared drain
.subckt inv_4 A Y VDD VSS VREF
XN Y A VSS VSS sg13_lv_nmos w=2.48u l=0.13u ng=2
XP Y A VDD VDD sg13_lv_pmos w=3.22u l=0.13u ng=2
.ends inv_4
