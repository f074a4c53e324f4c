* study case: rx_dmc_sl_1 with no capacitor on N2
.subckt rx_dmc_sl_1 A VREF SLEEP Y VDD VSS
X0 n2 A tail VSS sg13_lv_nmos w=1u l=0.45u
C3 n1 VSS 2f
.ends rx_dmc_sl_1
