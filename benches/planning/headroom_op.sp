DMC receiver at A = VREF, bias and headroom
.lib cornerMOSlv.lib mos_@CORNER@
.param vdd=@VDD@ vref=@VREF@
.option temp=@TEMP@

vdd vdd 0 {vdd}
vref vref 0 {vref}
vin a 0 {vref}
vsl sleep 0 0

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

.control
set num_threads=1
op
let idd = -i(vdd)
let v_qcs = v(tail) - v(cs)
let v_tail = v(tail)
let v_cs = v(cs)
let v_n1 = v(n1)
let v_n2 = v(n2)
let v_y = v(y)
let id_qcs = @n.xqcs.nsg13_lv_nmos[ide]
let id_in = @n.xin.nsg13_lv_nmos[ide]
let id_ip = @n.xip.nsg13_lv_pmos[ide]
let id_q1l = @n.xq1l.nsg13_lv_pmos[ide]
let id_q2l = @n.xq2l.nsg13_lv_pmos[ide]
let stage_plus_inverter = id_qcs + id_in
print idd v_qcs v_tail v_cs v_n1 v_n2 v_y
print id_qcs id_in id_ip id_q1l id_q2l stage_plus_inverter
.endc
.end
