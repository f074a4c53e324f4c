* rx_dmc_sl_1 double-mirror-compensated receiver with sleep
.subckt rx_dmc_sl_1 A VREF SLEEP Y VDD VSS

* sleep inverter
XSN SLEEP_B SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP SLEEP_B SLEEP VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1

* input pair
XQ1 N1 VREF TAIL VSS sg13_lv_nmos w=8u l=0.45u ng=8
XQ2 N2 A TAIL VSS sg13_lv_nmos w=8u l=0.45u ng=8

* double mirror and current source
XQ1L N1 N1 VDD VDD sg13_lv_pmos w=3u l=0.5u ng=4
XQ2L N2 N1 VDD VDD sg13_lv_pmos w=3u l=0.5u ng=4
XQCS TAIL N1 CS VSS sg13_lv_nmos w=3u l=0.26u ng=3

* sleep switch and N2 park
XQSL CS SLEEP_B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XQPK N2 SLEEP_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* output inverter
XN Y N2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP Y N2 VDD VDD sg13_lv_pmos w=1.2u l=0.18u ng=1

.ends rx_dmc_sl_1
