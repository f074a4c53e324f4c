* study case: rx_dmc_sl_1 with wiring on N2 in both orders and on a piece of N2
.subckt rx_dmc_sl_1 A VREF SLEEP Y VDD VSS
X0 n2 A tail VSS sg13_lv_nmos w=1u l=0.45u
C0 n2 VDD 1f
C1 VREF n2 0.5f
C2 n2__1 VSS 0.25f
C3 n1 VSS 2f
.ends rx_dmc_sl_1
