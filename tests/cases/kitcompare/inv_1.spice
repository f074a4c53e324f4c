* An inverter in our port order, with the devices of kit_inv
.subckt inv_1 A Y VDD VSS VREF
XN Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XP Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends inv_1
