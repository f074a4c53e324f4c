rx_dmc_sl_1 sleep settling: supply current after SLEEP rises, from a gear transient
* Asleep, A is first swept from VREF - 300 mV to VREF + 300 mV in 10 mV steps, as in the sleep bench,
* and held at the input that draws the most. The cell then sits awake at its DC operating point with A
* there, and SLEEP rises at 1 ns (its midpoint is at 1.025 ns). The settling time is from that midpoint
* to the last instant at which the supply current crosses twice its DC sleep value at that input, and
* the end value is the supply current when the run stops, 20 ms later. A run whose current is still
* above twice its DC value at the end prints no settling time, which fails its row.
.param vref={vdd/2+dvref}
.param asleep=1 ain=0
.options method=gear trtol=1 reltol=1e-4 abstol=1e-15 chgtol=1e-18

vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF 0 {vref}
va A 0 {vref+ain}
vsleep SLEEP 0 pwl(0 {asleep*vdd} 1n {asleep*vdd} 1.05n {vdd})
xdut A VREF SLEEP Y VDD VSS rx_dmc_sl_1
cload Y 0 10f

.control
* the worst input asleep, and the DC sleep value there
op
set vref_v = $&v(vref)
let lo = v(vref) - 0.3
let hi = v(vref) + 0.3
set lo = $&lo
set hi = $&hi
dc va $lo $hi 0.01
let swept = -i(vdd)
meas dc worst_a max_at swept
let ain = worst_a - $vref_v
set ain = $&ain
alterparam ain=$ain
reset
op
let sleep_dc = -i(vdd)
let twice = 2*sleep_dc
set twice = $&twice
let sleep_dc_na = 1e9*sleep_dc
let worst_input_mv = 1e3*$ain
print sleep_dc_na worst_input_mv

* awake at t = 0, asleep from 1 ns. Gear's error control needs the tight tolerances of the .options line
* at these currents: with the defaults, the settling time shortened as the largest step grew.
alterparam asleep=0
reset
tran 100n 20m 0 20u
let supply = -i(vdd)
meas tran settle_at when supply=$twice cross=last
meas tran settle_end find supply at=20m
* the last crossing counts only if the current stays below twice its DC value up to the end
if settle_end < $twice
  let settle_us = 1e6*(settle_at - 1.025e-9)
  let settle_end_na = 1e9*settle_end
  print settle_us settle_end_na
else
  echo "rx_dmc_settle: the supply current is still above twice its DC sleep value when the run stops"
end
echo "rx_dmc_settle finished"
.endc
.end
