* rx_dmc_sl_1 with the output side of the mirror left out
.subckt rx_dmc_sl_1 A VREF SLEEP Y VDD VSS
XQ1 N1 VREF TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=8
XQ2 N2 A TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=8
XQ1L N1 N1 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
XQCS TAIL N1 VSS VSS sg13_lv_nmos w=2u l=0.26u ng=2
.ends rx_dmc_sl_1
