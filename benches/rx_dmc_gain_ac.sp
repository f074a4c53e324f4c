rx_dmc_sl_1 stage gain by .ac at the trip point, against the DC slope
.param vref={vdd/2+dvref}

vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF 0 {vref}
va A 0 dc {vref} ac 1
vsleep SLEEP 0 0
xdut A VREF SLEEP Y VDD VSS rx_dmc_sl_1

.control
op
let half = v(vdd)/2
let lo = v(vref) - 0.3
let hi = v(vref) + 0.3
set half = $&half
set lo = $&lo
set hi = $&hi

dc va $lo $hi 0.001
let stage_gain = -deriv(v(xdut.n2))
meas dc trip when v(y)=$half
meas dc gain find stage_gain when v(y)=$half
set trip = $&trip

alter va dc = $trip
ac dec 10 1k 10k
meas ac gain_ac find vm(xdut.n2) at=1k
print gain_ac
echo "rx_dmc_gain_ac finished"
.endc
.end
