rx_dmc_sl_1 supply current asleep, worst input across VREF +- 300 mV
.param vref={vdd/2+dvref}

vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF 0 {vref}
va A 0 {vref}
vsleep SLEEP 0 {vdd}
xdut A VREF SLEEP Y VDD VSS rx_dmc_sl_1

.control
op
let lo = v(vref) - 0.3
let hi = v(vref) + 0.3
set lo = $&lo
set hi = $&hi

dc va $lo $hi 0.01
let supply = -1e9*i(vdd)
meas dc sleep_na max supply
meas dc sleep_input_v max_at supply
meas dc y_sleep max v(y)
let y_sleep_mv = 1e3*y_sleep
print sleep_na y_sleep_mv
echo "rx_dmc_sleep finished"
.endc
.end
