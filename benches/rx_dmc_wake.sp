rx_dmc_sl_1 wake-up after 10 ns of sleep, 100 mV input
* The cell starts awake at its DC operating point, sleeps from 1 ns to 11 ns and is timed
* from SLEEP falling to Y rising. The second run holds A below VREF, where Y must stay low.
.param vref={vdd/2+dvref}
.param amp=0.1

vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF 0 {vref}
va A 0 {vref+amp}
vsleep SLEEP 0 pwl(0 0 1n 0 1.05n {vdd} 11n {vdd} 11.05n 0)
xdut A VREF SLEEP Y VDD VSS rx_dmc_sl_1
cload Y 0 10f

.control
op
let half = v(vdd)/2
set half = $&half

tran 2p 23n 0 10p
meas tran y_asleep find v(y) at=11n
meas tran wake trig v(sleep) val=$half fall=1 targ v(y) val=$half rise=1 td=11n
let wake_ns = 1e9*wake
let y_asleep_mv = 1e3*y_asleep
print wake_ns y_asleep_mv

alterparam amp=-0.1
reset
tran 2p 23n 0 10p
meas tran y_glitch max v(y) from=11n to=23n
let y_glitch_mv = 1e3*y_glitch
print y_glitch_mv
echo "rx_dmc_wake finished"
.endc
.end
