* rx_dmc_sl_1 ports with a device whose model the kit does not have, so ngspice stops with an error
.subckt rx_dmc_sl_1 A VREF SLEEP Y VDD VSS
X0 Y A VSS VSS nokit_nmos w=1u l=0.13u
.ends rx_dmc_sl_1
