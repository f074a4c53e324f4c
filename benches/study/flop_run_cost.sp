sg13g2_dfrbp_1 run cost: one data edge 200 ps before the clock, 5 ns at typ
* The kind of transient that a constraint bisection runs, on the kit's flip-flop netlist, timed for
* doc/ci_budget.rst. Reset is released at 0.5 ns, so Q starts low. The first run keeps ngspice's
* default step limit, which is the 1 ps print step; the second limits the step to 10 ps, as the
* characteriser does.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

vdd VDD 0 1.2
vss VSS 0 0
vrst RESET_B 0 pwl(0 0 0.5n 0 0.53n 1.2)
vclk CLK 0 pwl(0 0 2n 0 2.03n 1.2)
vd D 0 pwl(0 0 1.8n 0 1.83n 1.2)
xflop Q QN CLK D RESET_B VDD VSS sg13g2_dfrbp_1
cq Q 0 5f

.control
tran 1p 5n
rusage time
meas tran q_fine find v(q) at=5n
meas tran clk_q_fine trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
reset
tran 10p 5n 0 10p
rusage time
meas tran q_coarse find v(q) at=5n
meas tran clk_q_coarse trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
echo "flop_run_cost finished"
.endc
.end
