* rx_dmc_sl_1 ports with Y held at VSS, so a rising output finds no crossing
.subckt rx_dmc_sl_1 A VREF SLEEP Y VDD VSS
R1 Y VSS 1k
R2 A VSS 1meg
.ends rx_dmc_sl_1
