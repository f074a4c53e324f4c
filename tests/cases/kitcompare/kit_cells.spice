* Netlists in the form of the kit's, for the kit comparison's tests: ports out of our order, no VREF
.subckt kit_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends
.subckt kit_tiehi L_HI VDD VSS
XN0 G G VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP0 L_HI G VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends
.subckt kit_tielo L_LO VDD VSS
XP0 G G VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN0 L_LO G VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends
