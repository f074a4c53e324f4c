rx_dmc_sl_1 delay against amplitude, 10 fF
* The input steps from 300 mV beyond VREF to VREF plus or minus the amplitude, as in the
* paper's Fig. 2. Each edge is its own run, so that it starts from the DC operating point.
* The offset runs add 35 mV in series with the input, against the edge.
* Each run stops 12 ns after the edge, twice the longest delay limit, so a slower edge finds
* no crossing and fails.
.param vref={vdd/2+dvref}
.param start=-0.3 stop=0.1 vos=0

vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF 0 {vref}
va APIN 0 pwl(0 {vref+start} 1n {vref+start} 1.05n {vref+stop})
vos A APIN {vos}
vsleep SLEEP 0 0
xdut A VREF SLEEP Y VDD VSS rx_dmc_sl_1
cload Y 0 10f

.control
op
let half = v(vdd)/2
set half = $&half
set vref_v = $&v(vref)

* 100 mV
alterparam start=-0.3
alterparam stop=0.1
alterparam vos=0
reset
tran 2p 13n 0 10p
meas tran rise100 trig v(apin) val=$vref_v rise=1 targ v(y) val=$half rise=1
let delay100_ns = 1e9*rise100
let rise100_ns = delay100_ns
print rise100_ns delay100_ns

alterparam start=0.3
alterparam stop=-0.1
reset
tran 2p 13n 0 10p
meas tran fall100 trig v(apin) val=$vref_v fall=1 targ v(y) val=$half fall=1
let delay100_ns = 1e9*fall100
let fall100_ns = delay100_ns
print fall100_ns delay100_ns

* 50 mV
alterparam start=-0.3
alterparam stop=0.05
reset
tran 2p 13n 0 10p
meas tran rise50 trig v(apin) val=$vref_v rise=1 targ v(y) val=$half rise=1
let delay50_ns = 1e9*rise50
let rise50_ns = delay50_ns
print rise50_ns delay50_ns

alterparam start=0.3
alterparam stop=-0.05
reset
tran 2p 13n 0 10p
meas tran fall50 trig v(apin) val=$vref_v fall=1 targ v(y) val=$half fall=1
let delay50_ns = 1e9*fall50
let fall50_ns = delay50_ns
print fall50_ns delay50_ns

* 50 mV with 35 mV of offset against the input
alterparam start=-0.3
alterparam stop=0.05
alterparam vos=-0.035
reset
tran 2p 13n 0 10p
meas tran rise50_offset trig v(apin) val=$vref_v rise=1 targ v(y) val=$half rise=1
let delay50_offset_ns = 1e9*rise50_offset
let rise50_offset_ns = delay50_offset_ns
print rise50_offset_ns delay50_offset_ns

alterparam start=0.3
alterparam stop=-0.05
alterparam vos=0.035
reset
tran 2p 13n 0 10p
meas tran fall50_offset trig v(apin) val=$vref_v fall=1 targ v(y) val=$half fall=1
let delay50_offset_ns = 1e9*fall50_offset
let fall50_offset_ns = delay50_offset_ns
print fall50_offset_ns delay50_offset_ns
echo "rx_dmc_delay finished"
.endc
.end
