* Bench-only variant of rx_dmc_sl_1 for the low-VREF study (PMOS pair beside the NMOS pair), not the product cell
.subckt rx_dmc_sl_1 A VREF SLEEP Y VDD VSS

* sleep inverter
XSN SLEEP_B SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP SLEEP_B SLEEP VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1

* NMOS input pair
XQ1 N1 VREF TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=8
XQ2 N2 A TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=8

* PMOS input pair
* Each PMOS drains into the same node as the NMOS on its own input. A rise of A cuts the
* current XQ2P pushes into N2 while XQ2 pulls more out, so the two pairs add at N2.
* The PMOS current reaches VSS only through the NMOS pair, so XQ1L carries I(XQ1) - I(XQ1P)
* and turns off once VREF falls below about 0.4 V (mos_ss, -40 C).
XQ1P N1 VREF PTAIL VDD sg13_lv_pmos w=16u l=0.5u ng=16
XQ2P N2 A PTAIL VDD sg13_lv_pmos w=16u l=0.5u ng=16

* PMOS tail, off in sleep
* XQPT has SLEEP on its gate, so it is off in sleep and runs in triode when awake. Its
* current rises as VREF falls, which is where the PMOS pair is wanted.
XQPT PTAIL SLEEP VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1

* double mirror and current source
XQ1L N1 N1 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
XQ2L N2 N1 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
XQCS TAIL N1 CS VSS sg13_lv_nmos w=2u l=0.26u ng=2

* sleep switch and N2 park
XQSL CS SLEEP_B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XQPK N2 SLEEP_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* output inverter
XN Y N2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP Y N2 VDD VDD sg13_lv_pmos w=1.5u l=0.18u ng=1

.ends rx_dmc_sl_1
