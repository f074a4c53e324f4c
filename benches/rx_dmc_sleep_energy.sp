rx_dmc_sl_1 SLEEP switching energy with A low: awake, 1 ms asleep, 1 ms awake again, the supply current written
* SLEEP rises at 1 ns and falls 1 ms later, each a straight ramp of slew/0.6 (20-80 %), and the run goes on
* 1 ms past the fall. The caller supplies the models, temperature and vdd, integrates the written supply
* current over each half and takes off each half's standing current, the value at its end.
.param slew=0.01n load=1f
.param ramp={slew/0.6}
.param rise=1n fall=1.000001m stop=2.000001m
* After SLEEP rises the stage's nodes drift on subthreshold current for about 100 us. As in the
* characteriser's long runs, the step may grow to 1/1000 of a half once the edge has passed, with trtol=1
* and chgtol=1e-18. Against a largest step of 0.1 us the pair moved by 0.4 % at typ.
.option method=gear reltol=1e-4 trtol=1 chgtol=1e-18

vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF 0 {vdd/2}
va A 0 {vdd/2-0.1}
vsleep SLEEP 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd} {fall} {vdd} {fall+ramp} 0)
xdut A VREF SLEEP Y VDD VSS rx_dmc_sl_1
cload Y 0 {load}

.control
set noaskquit
tran 1p 2.000001m 0 1u
* tens of microamps of awake current stand against femtocoulombs of switching charge, so twelve digits
* are written
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata supply.txt i(vdd) v(y)
echo "rx_dmc_sl_1 sleep energy finished"
.endc
.end
