DMC receiver, one input edge from a settled state
.lib cornerMOSlv.lib mos_@CORNER@
.param vdd=@VDD@ vref=@VREF@ hold=@HOLD@
.option temp=@TEMP@

vdd vdd 0 {vdd}
vref vref 0 {vref}
vsl sleep 0 0

* input edge
* With hold=0 the edge starts from the DC operating point at its starting level.
* With hold>0 the input starts from the opposite level, so the hold has to settle the stage.
vin a 0 pwl(0 @PRE@ 1n @PRE@ 1.05n @FROM@ {1.05n+hold} @FROM@ {1.1n+hold} @TO@)

* sleep inverter
xsn sleep_b sleep 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp sleep_b sleep vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* input pair, VREF on the mirror side
xq1 n1 vref tail 0 sg13_lv_nmos w=1u l=0.13u m=@FINGERS@
xq2 n2 a tail 0 sg13_lv_nmos w=1u l=0.13u m=@FINGERS@

* mirror and current source, both driven from N1
xq1l n1 n1 vdd vdd sg13_lv_pmos w=1u l=0.26u m=2
xq2l n2 n1 vdd vdd sg13_lv_pmos w=1u l=0.26u m=2
xqcs tail n1 cs 0 sg13_lv_nmos w=1u l=0.26u m=2

* sleep switch and N2 park
xqsl cs sleep_b 0 0 sg13_lv_nmos w=2u l=0.13u
xpark n2 sleep_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* output inverter
xin y n2 0 0 sg13_lv_nmos w=0.74u l=0.13u
xip y n2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
cload y 0 10f

.control
set num_threads=1
tran 5p @STOP@
let idd = -i(vdd)
meas tran y_start find v(y) at=@TSTEP@
meas tran n1_start find v(n1) at=@TSTEP@
meas tran tail_start find v(tail) at=@TSTEP@
meas tran delay trig v(a) val=@VREF@ @EDGE@=1 td=@TSTEP@ targ v(y) val=@HALF@ @EDGE@=1 td=@TSTEP@
meas tran y_end find v(y) at=@TEND@
meas tran idd_end find idd at=@TEND@
.endc
.end
