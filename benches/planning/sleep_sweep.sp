DMC receiver asleep, supply current against input
.lib cornerMOSlv.lib mos_@CORNER@
.param vdd=@VDD@ vref=@VREF@
.option temp=@TEMP@

vdd vdd 0 {vdd}
vref vref 0 {vref}
vin a 0 {vref}
vsl sleep 0 {vdd}

* sleep inverter
xsn sleep_b sleep 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsp sleep_b sleep vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* input pair, VREF on the mirror side
xq1 n1 vref tail 0 sg13_lv_nmos w=1u l=0.13u m=8
xq2 n2 a tail 0 sg13_lv_nmos w=1u l=0.13u m=8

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
dc vin @LO@ @HI@ 0.01
let idd = -i(vdd)
let ain = v(a)
wrdata sweep.txt idd

* worst input
let k = 0
let kmax = 0
while k < length(idd)
  if idd[k] > idd[kmax]
    let kmax = k
  end
  let k = k + 1
end
let a_worst = ain[kmax]
let idd_worst = idd[kmax]
let idd_min = vecmin(idd)
print a_worst idd_worst idd_min

alter vin dc = $&a_worst
op
let idd_op = -i(vdd)
let vds_qsl = v(cs)
let v_n1 = v(n1)
let v_tail = v(tail)
let v_n2 = v(n2)
let v_sleep_b = v(sleep_b)
let id_sn = @n.xsn.nsg13_lv_nmos[ide]
let id_sp = @n.xsp.nsg13_lv_pmos[ide]
let id_in = @n.xin.nsg13_lv_nmos[ide]
let id_ip = @n.xip.nsg13_lv_pmos[ide]
let id_qsl = @n.xqsl.nsg13_lv_nmos[ide]
let id_park = @n.xpark.nsg13_lv_pmos[ide]
let id_q1 = @n.xq1.nsg13_lv_nmos[ide]
let id_q2 = @n.xq2.nsg13_lv_nmos[ide]
let id_q1l = @n.xq1l.nsg13_lv_pmos[ide]
let id_q2l = @n.xq2l.nsg13_lv_pmos[ide]
let id_qcs = @n.xqcs.nsg13_lv_nmos[ide]
let ib_sp = @n.xsp.nsg13_lv_pmos[ibe]
let ib_ip = @n.xip.nsg13_lv_pmos[ibe]
let ib_park = @n.xpark.nsg13_lv_pmos[ibe]
let ib_q1l = @n.xq1l.nsg13_lv_pmos[ibe]
let ib_q2l = @n.xq2l.nsg13_lv_pmos[ibe]
let ids_sp = @n.xsp.nsg13_lv_pmos[ids]
let ids_ip = @n.xip.nsg13_lv_pmos[ids]
let ids_qsl = @n.xqsl.nsg13_lv_nmos[ids]
let ground_side = id_sn + id_in + id_qsl
print idd_op vds_qsl v_n1 v_tail v_n2 v_sleep_b
print id_sn id_sp id_in id_ip id_qsl id_park
print id_q1 id_q2 id_q1l id_q2l id_qcs
print ib_sp ib_ip ib_park ib_q1l ib_q2l
print ids_sp ids_ip ids_qsl ground_side
.endc
.end
