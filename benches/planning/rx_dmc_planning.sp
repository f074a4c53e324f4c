* DMC receiver, planning sizes
.subckt rx_dmc_planning a vref y sleep vdd vss

* sleep inverter
xsn sleep_b sleep vss vss sg13_lv_nmos w=0.5u l=0.13u
xsp sleep_b sleep vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* input pair, VREF on the mirror side
xq1 n1 vref tail vss sg13_lv_nmos w=1u l=0.13u m=8
xq2 n2 a tail vss sg13_lv_nmos w=1u l=0.13u m=8

* mirror and current source, both driven from N1
xq1l n1 n1 vdd vdd sg13_lv_pmos w=1u l=0.26u m=2
xq2l n2 n1 vdd vdd sg13_lv_pmos w=1u l=0.26u m=2
xqcs tail n1 cs vss sg13_lv_nmos w=1u l=0.26u m=2

* sleep switch and N2 park
xqsl cs sleep_b vss vss sg13_lv_nmos w=2u l=0.13u
xpark n2 sleep_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* output inverter
xin y n2 vss vss sg13_lv_nmos w=0.74u l=0.13u
xip y n2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
.ends
