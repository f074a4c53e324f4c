rx_dmc_sl_1 delay against amplitude, 10 fF, for the datasheet
* The input steps from 300 mV beyond VREF to VREF plus or minus the amplitude, as in the paper's
* Fig. 2, at 25, 50, 100, 200 and 300 mV. Each edge is its own run, so that it starts from the DC
* operating point at its starting level. Each run stops 20 ns after the edge; an edge with no
* crossing by then fails the run.
.param vref={vdd/2+dvref}
.param start=-0.3 stop=0.1

vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF 0 {vref}
va A 0 pwl(0 {vref+start} 1n {vref+start} 1.05n {vref+stop})
vsleep SLEEP 0 0
xdut A VREF SLEEP Y VDD VSS rx_dmc_sl_1
cload Y 0 10f

.control
op
let half = v(vdd)/2
set half = $&half
set vref_v = $&v(vref)

* 25 mV, Y rising
alterparam start=-0.3
alterparam stop=0.025
reset
tran 2p 21.05n 0 10p
meas tran rise25 trig v(a) val=$vref_v rise=1 targ v(y) val=$half rise=1
let rise25_ns = 1e9*rise25
print rise25_ns

* 25 mV, Y falling
alterparam start=0.3
alterparam stop=-0.025
reset
tran 2p 21.05n 0 10p
meas tran fall25 trig v(a) val=$vref_v fall=1 targ v(y) val=$half fall=1
let fall25_ns = 1e9*fall25
print fall25_ns

* 50 mV, Y rising
alterparam start=-0.3
alterparam stop=0.05
reset
tran 2p 21.05n 0 10p
meas tran rise50 trig v(a) val=$vref_v rise=1 targ v(y) val=$half rise=1
let rise50_ns = 1e9*rise50
print rise50_ns

* 50 mV, Y falling
alterparam start=0.3
alterparam stop=-0.05
reset
tran 2p 21.05n 0 10p
meas tran fall50 trig v(a) val=$vref_v fall=1 targ v(y) val=$half fall=1
let fall50_ns = 1e9*fall50
print fall50_ns

* 100 mV, Y rising
alterparam start=-0.3
alterparam stop=0.1
reset
tran 2p 21.05n 0 10p
meas tran rise100 trig v(a) val=$vref_v rise=1 targ v(y) val=$half rise=1
let rise100_ns = 1e9*rise100
print rise100_ns

* 100 mV, Y falling
alterparam start=0.3
alterparam stop=-0.1
reset
tran 2p 21.05n 0 10p
meas tran fall100 trig v(a) val=$vref_v fall=1 targ v(y) val=$half fall=1
let fall100_ns = 1e9*fall100
print fall100_ns

* 200 mV, Y rising
alterparam start=-0.3
alterparam stop=0.2
reset
tran 2p 21.05n 0 10p
meas tran rise200 trig v(a) val=$vref_v rise=1 targ v(y) val=$half rise=1
let rise200_ns = 1e9*rise200
print rise200_ns

* 200 mV, Y falling
alterparam start=0.3
alterparam stop=-0.2
reset
tran 2p 21.05n 0 10p
meas tran fall200 trig v(a) val=$vref_v fall=1 targ v(y) val=$half fall=1
let fall200_ns = 1e9*fall200
print fall200_ns

* 300 mV, Y rising
alterparam start=-0.3
alterparam stop=0.3
reset
tran 2p 21.05n 0 10p
meas tran rise300 trig v(a) val=$vref_v rise=1 targ v(y) val=$half rise=1
let rise300_ns = 1e9*rise300
print rise300_ns

* 300 mV, Y falling
alterparam start=0.3
alterparam stop=-0.3
reset
tran 2p 21.05n 0 10p
meas tran fall300 trig v(a) val=$vref_v fall=1 targ v(y) val=$half fall=1
let fall300_ns = 1e9*fall300
print fall300_ns
echo "rx_dmc_amplitude finished"
.endc
.end
