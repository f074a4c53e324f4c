rx_dmc_sl_1 DC transfer about VREF
.param vref={vdd/2+dvref}

vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF 0 {vref}
va A 0 {vref}
vsleep SLEEP 0 0
xdut A VREF SLEEP Y VDD VSS rx_dmc_sl_1

.control
op
let idd_ua = -1e6*i(vdd)
let qcs_mv = 1e3*(v(xdut.tail) - v(xdut.cs))
print idd_ua qcs_mv

* sweep levels, kept as variables because each analysis opens a new plot
let half = v(vdd)/2
let lo = v(vref) - 0.3
let hi = v(vref) + 0.3
let minus100 = v(vref) - 0.1
let plus100 = v(vref) + 0.1
set half = $&half
set vref_v = $&v(vref)
set lo = $&lo
set hi = $&hi
set minus100 = $&minus100
set plus100 = $&plus100

dc va $lo $hi 0.001
let stage_gain = -deriv(v(xdut.n2))
let supply = -1e6*i(vdd)
meas dc trip when v(y)=$half
meas dc gain find stage_gain when v(y)=$half
meas dc idd_minus100_ua find supply at=$minus100
meas dc idd_plus100_ua find supply at=$plus100
let offset_mv = 1e3*(trip - $vref_v)
print offset_mv gain
echo "rx_dmc_dc finished"
.endc
.end
