* rx_dmc_sl_1 in the form that extraction gives: one line a finger, nets in lower case, N2 in two pieces
.subckt rx_dmc_sl_1 A VREF SLEEP Y VDD VSS
X0 n1 VREF tail VSS sg13_lv_nmos w=1u l=0.5u
X1 tail VREF n1 VSS sg13_lv_nmos w=1u l=0.5u
X2 n2 A tail VSS sg13_lv_nmos w=1u l=0.5u
X3 tail A n2__1 VSS sg13_lv_nmos w=1u l=0.5u
X4 n1 n1 VDD VDD sg13_lv_pmos w=1u l=0.5u
X5 VDD n1 n1 VDD sg13_lv_pmos w=1u l=0.5u
X6 n2 n1 VDD VDD sg13_lv_pmos w=1u l=0.5u
X7 VDD n1 n2__1 VDD sg13_lv_pmos w=1u l=0.5u
X8 tail n1 cs VSS sg13_lv_nmos w=1u l=0.26u
X9 cs n1 tail VSS sg13_lv_nmos w=1u l=0.26u
X10 cs sleep_b VSS VSS sg13_lv_nmos w=2u l=0.13u
X11 n2 sleep_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X12 Y n2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X13 Y n2__1 VDD VDD sg13_lv_pmos w=1.5u l=0.18u
X14 sleep_b SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X15 sleep_b SLEEP VDD VDD sg13_lv_pmos w=0.3u l=1u
C0 n2 VSS 1f
.ends rx_dmc_sl_1
