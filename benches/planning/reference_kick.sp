Eight DMC receivers on one VREF net, reference kick
.lib cornerMOSlv.lib mos_@CORNER@
.include rx_dmc_planning.sp
.param vdd=@VDD@ vmid={@VDD@/2} rsrc=@RSRC@
.option temp=@TEMP@

vdd vdd 0 {vdd}
vsl sleep 0 0

* reference source and net
vmid mid 0 {vmid}
rsrc mid vref {rsrc}
cref vref 0 200f

* seven stepping inputs and the held eighth
vstep a 0 pwl(0 {vmid+@FROM@} 2n {vmid+@FROM@} 2.05n {vmid+@TO@})
vhold a8 0 {vmid+@HOLD@}

xrx1 a vref y1 sleep vdd 0 rx_dmc_planning
xrx2 a vref y2 sleep vdd 0 rx_dmc_planning
xrx3 a vref y3 sleep vdd 0 rx_dmc_planning
xrx4 a vref y4 sleep vdd 0 rx_dmc_planning
xrx5 a vref y5 sleep vdd 0 rx_dmc_planning
xrx6 a vref y6 sleep vdd 0 rx_dmc_planning
xrx7 a vref y7 sleep vdd 0 rx_dmc_planning
xrx8 a8 vref y8 sleep vdd 0 rx_dmc_planning

* output loads
c1 y1 0 10f
c2 y2 0 10f
c3 y3 0 10f
c4 y4 0 10f
c5 y5 0 10f
c6 y6 0 10f
c7 y7 0 10f
c8 y8 0 10f

.control
set num_threads=1
tran 2p 62n
let dv = v(vref) - @VDD@/2
let isrc = -i(vmid)
meas tran dv_max max dv from=2n to=62n
meas tran dv_min min dv from=2n to=62n
meas tran dv_end find dv at=62n
meas tran charge integ isrc from=2n to=62n
meas tran y8_start find v(y8) at=2n
meas tran y8_min min v(y8) from=2n to=62n
meas tran y8_max max v(y8) from=2n to=62n
meas tran y1_end find v(y1) at=62n
meas tran delay7 trig v(a) val=@VDD@/2 cross=1 td=2n targ v(y1) val=@VDD@/2 cross=1 td=2n
wrdata kick.txt dv v(y8) v(y1) isrc
.endc
.end
