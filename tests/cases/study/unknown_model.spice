* study case: rx_dmc_sl_1 with wiring on N2 and a device of a model that no kit has, so ngspice stops
.subckt rx_dmc_sl_1 A VREF SLEEP Y VDD VSS
X0 n2 A tail VSS nokit_nmos w=1u l=0.45u
C0 n2 VDD 1f
.ends rx_dmc_sl_1
