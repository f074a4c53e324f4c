* study case: rx_dmc_sl_1 with a capacitor on N2 whose value cannot be read
.subckt rx_dmc_sl_1 A VREF SLEEP Y VDD VSS
X0 n2 A tail VSS sg13_lv_nmos w=1u l=0.45u
C0 n2 VDD 1.x2f
.ends rx_dmc_sl_1
