* rx_dmc_sl_1 ports with Y following A at a gain of 6 from 0.46667 V, so it starts 0.2 V above its low rail
.subckt rx_dmc_sl_1 A VREF SLEEP Y VDD VSS
B1 Y VSS V=(V(A)-0.46667)*6
R1 A VSS 1meg
.ends rx_dmc_sl_1
