dfrbp_1 function on its schematic: capture on the rising edge only, and reset at either clock level
* The clock has a 4 ns period with its first rising edge at 2 ns. Each q_ and qn_ figure is the output in
* volts at a time where it has settled; the deck's caller supplies the models, temperature and vdd.
vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF 0 {vdd/2}
vclk CLK 0 pulse(0 {vdd} 2n 30p 30p 1.97n 4n)
vd D 0 pwl(0 {vdd} 3n {vdd} 3.03n 0 6.5n 0 6.53n {vdd})
vrst RESET_B 0 pwl(0 0 1n 0 1.03n {vdd} 11.2n {vdd} 11.23n 0 11.7n 0 11.73n {vdd} 16.5n {vdd} 16.53n 0 17n 0 17.03n {vdd})
xdut D CLK RESET_B Q Q_N VDD VSS VREF dfrbp_1
cq Q 0 5f
cqn Q_N 0 5f

.control
tran 5p 20n 0 5p
* reset at the start, CLK low
meas tran q_reset_start find v(q) at=1n
meas tran qn_reset_start find v(q_n) at=1n
* D = 1 taken on the rising edge at 2 ns
meas tran q_rise_d1 find v(q) at=3.5n
* D falls while CLK is high and CLK falls at 4 ns: Q holds
meas tran q_fall_d0 find v(q) at=5.5n
* D = 0 taken at 6 ns
meas tran q_rise_d0 find v(q) at=7.5n
meas tran qn_rise_d0 find v(q_n) at=7.5n
* D rises while CLK is high and CLK falls at 8 ns: Q holds
meas tran q_fall_d1 find v(q) at=9.5n
* D = 1 taken at 10 ns
meas tran q_rise_again find v(q) at=11.1n
* RESET_B pulse while CLK is high
meas tran q_reset_clk_high find v(q) at=11.9n
meas tran qn_reset_clk_high find v(q_n) at=11.9n
* D = 1 taken at 14 ns, CLK low from 16 ns
meas tran q_before_reset_low find v(q) at=16.4n
* RESET_B pulse while CLK is low
meas tran q_reset_clk_low find v(q) at=17.5n
meas tran qn_reset_clk_low find v(q_n) at=17.5n
* after the release, D = 1 is taken again at 18 ns
meas tran q_after_release find v(q) at=19.5n
echo "dfrbp_1_function finished"
.endc
.end
