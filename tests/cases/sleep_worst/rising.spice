* Stub for the sleep bench: supply current rises with A, 1 nA per 100 mV, worst at the highest input
.subckt rx_dmc_sl_1 A VREF SLEEP Y VDD VSS
G1 VDD VSS cur='1e-8*V(A)'
RY Y VSS 1meg
.ends rx_dmc_sl_1
