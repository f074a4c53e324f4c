buf_2 switching energy: one full input pulse at slew 0.1 ns into 10 fF, the supply's charge over the whole run
* A rises at 1 ns and falls at 6 ns, each a straight ramp of slew/0.6 (20-80 %), and each edge has 5 ns to
* settle. The caller supplies the models, temperature and vdd, and takes off the standing current over the
* run and the load's C VDD^2 once.
.param slew=0.1n load=10f
.param ramp={slew/0.6}
.param rise=1n fall=6n stop=11n
.option method=gear reltol=1e-4

vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF 0 {vdd/2}
va A 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd} {fall} {vdd} {fall+ramp} 0)
xdut A X VDD VSS VREF buf_2
cload X 0 {load}

.control
set noaskquit
tran 1p 11n 0 2p
* i(vdd) is the current into the source's + node, so the charge it delivers is the negative
meas tran charge integ i(vdd) from=0 to=11n
meas tran standing find i(vdd) at=11n
* the high state's own standing current, before the falling edge
meas tran standing_high find i(vdd) at=5.99n
* the last half nanosecond, to show that the run has settled
meas tran tail integ i(vdd) from=10.5n to=11n
meas tran x_high find v(x) at=5.99n
meas tran x_low find v(x) at=11n
print charge standing standing_high tail x_high x_low
echo "buf_2 energy finished"
.endc
.end
