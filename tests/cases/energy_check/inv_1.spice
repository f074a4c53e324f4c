* An inverter in the form of an extracted one, for the energy second methods' tests; its figures are made up.
.subckt inv_1 A Y VDD VSS VREF
X0 Y A VSS VSS sg13_lv_nmos ad=0.25p pd=2.2u as=0.25p ps=2.2u w=0.8u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.4p pd=3u as=0.4p ps=3u w=1.2u l=0.13u pre_layout=0
Cw0 A VDD 1e-16
Cw1 VDD Y 2e-16
Cw2 VSS Y 3e-16
Cw3 VREF Y 1e-16
Cw4 A Y 1e-16
.ends inv_1
