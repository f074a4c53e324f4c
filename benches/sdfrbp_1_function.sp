sdfrbp_1 function on its schematic: D taken while SE is low and SI while it is high, on the rising edge only, and reset at either clock level
* The clock has a 4 ns period with its first rising edge at 2 ns. D, SI and SE change at 3, 7, 11 and 15 ns,
* while CLK is high, so every falling edge meets a new value at the multiplexer's output that Q must not take.
* Each q_ and qn_ figure is the output in volts at a time where it has settled; the deck's caller supplies the
* models, temperature and vdd.
vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF 0 {vdd/2}
vclk CLK 0 pulse(0 {vdd} 2n 30p 30p 1.97n 4n)
vd D 0 pwl(0 {vdd} 3n {vdd} 3.03n 0 11n 0 11.03n {vdd})
vsi SI 0 pwl(0 0 3n 0 3.03n {vdd} 11n {vdd} 11.03n 0 15n 0 15.03n {vdd})
vse SE 0 pwl(0 0 7n 0 7.03n {vdd})
vrst RESET_B 0 pwl(0 0 1n 0 1.03n {vdd} 19.2n {vdd} 19.23n 0 19.7n 0 19.73n {vdd} 24.5n {vdd} 24.53n 0 25n 0 25.03n {vdd})
xdut D SI SE CLK RESET_B Q Q_N VDD VSS VREF sdfrbp_1
cq Q 0 5f
cqn Q_N 0 5f

.control
tran 5p 28n 0 5p
* reset at the start, CLK low
meas tran q_reset_start find v(q) at=1n
meas tran qn_reset_start find v(q_n) at=1n
* SE low: D = 1 taken at 2 ns with SI = 0
meas tran q_d1 find v(q) at=3.5n
* D falls and SI rises while CLK is high, and CLK falls at 4 ns: Q holds
meas tran q_fall_hold1 find v(q) at=5.5n
* SE low: D = 0 taken at 6 ns with SI = 1
meas tran q_d0 find v(q) at=7.5n
meas tran qn_d0 find v(q_n) at=7.5n
* SE rises while CLK is high, and CLK falls at 8 ns: Q holds
meas tran q_fall_hold0 find v(q) at=9.5n
* SE high: SI = 1 taken at 10 ns with D = 0
meas tran q_si1 find v(q) at=11.5n
meas tran qn_si1 find v(q_n) at=11.5n
* SI falls and D rises while CLK is high, and CLK falls at 12 ns: Q holds
meas tran q_fall_hold1_scan find v(q) at=13.5n
* SE high: SI = 0 taken at 14 ns with D = 1
meas tran q_si0 find v(q) at=15.5n
meas tran qn_si0 find v(q_n) at=15.5n
* SI rises while CLK is high, and CLK falls at 16 ns: Q holds
meas tran q_fall_hold0_scan find v(q) at=17.5n
* SI = 1 taken at 18 ns
meas tran q_before_reset_high find v(q) at=19.1n
* RESET_B pulse while CLK is high
meas tran q_reset_clk_high find v(q) at=19.95n
meas tran qn_reset_clk_high find v(q_n) at=19.95n
* SI = 1 taken again at 22 ns, CLK low from 24 ns
meas tran q_before_reset_low find v(q) at=24.4n
* RESET_B pulse while CLK is low
meas tran q_reset_clk_low find v(q) at=25.5n
meas tran qn_reset_clk_low find v(q_n) at=25.5n
* after the release, SI = 1 is taken again at 26 ns
meas tran q_after_release find v(q) at=27.5n
echo "sdfrbp_1_function finished"
.endc
.end
