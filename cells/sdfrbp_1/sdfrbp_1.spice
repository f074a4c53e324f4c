* sdfrbp_1: rising-edge scan flip-flop, SI taken while SE is high, asynchronous active-low reset
.subckt sdfrbp_1 D SI SE CLK RESET_B Q Q_N VDD VSS VREF

* clock phases: CN = !CLK, CP = CLK, both buffered inside the cell
XN1 CN CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 CN CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XN2 CP CN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP2 CP CN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* reset, active high, for the master's NOR
XN3 R RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP3 R RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* scan multiplexer: DM follows D while SE is low and SI while SE is high
XN16 SEB SE VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP16 SEB SE VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN17 D SEB DM VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP17 D SE DM VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN18 SI SE DM VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP18 SI SEB DM VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* master: transparent while CLK is low, held through the NOR while CLK is high
XN4 DM CN M VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP4 DM CP M VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN5 MB M VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP5 MB M VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN6 MF MB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN7 MF R VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP6 MF MB MR VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP7 MR R VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN8 MF CP M VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP8 MF CN M VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* slave: transparent while CLK is high, held through the NAND while CLK is low
XN9 MB CP S VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP9 MB CN S VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN10 SB S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP10 SB S VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN11 SF SB SR VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN12 SR RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP11 SF SB VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP12 SF RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN13 SF CN S VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP13 SF CP S VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* outputs, one inverter each
XN14 Q S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP14 Q S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN15 Q_N SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP15 Q_N SB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends sdfrbp_1
