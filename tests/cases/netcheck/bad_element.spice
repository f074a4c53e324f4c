* Written for tests/test_netcheck.py: one element line is garbled
.subckt rx_dmc_sl_1 A VREF SLEEP Y VDD VSS
X0 n1 VREF tail VSS sg13_lv_nmos w=1u l=0.5u
X1 n2 A tail VSS sg13_lv_nmos w=1u l=0.5u
X2 n1 n1 VDD VDD sg13_lv_pmos w=1u l=0.5u
X3 n2 n1 VDD VDD sg13_lv_pmos
+ w=1u l=0.5u
X4 tail n1 cs VSS sg13_lv_nmos w=1u l=0.26u
X5 cs sleep_b VSS VSS sg13_lv_nmos w=1u l=0.13u
X6 n2 sleep_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X7 Y n2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X8 Y n2 VDD VDD sg13_lv_pmos w=1.5u l=0.18u
X9 VSS SLEEP sleep_b VSS sg13_lv_nmos w=0.3u l=0.13u
%%%% garbage in place of an element
Cw0 n2 VREF 2.4f
Cw1 tail VSS 3.1f
.ends rx_dmc_sl_1
