rx_dmc_sl_1 supply current asleep, split by device
* Needs the schematic (signoff sim --schematic), because it reads device currents.
* A sits 300 mV above VREF, the sleep bench's worst input at hotfast, typ and slow at 125 C.
.param vref={vdd/2+dvref}

vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF 0 {vref}
va A 0 {vref+0.3}
vsleep SLEEP 0 {vdd}
xdut A VREF SLEEP Y VDD VSS rx_dmc_sl_1

.control
op
let sleep_na = -1e9*i(vdd)
let sleep_inverter_na = 1e9*@n.xdut.xsp.nsg13_lv_pmos[ids]
let output_inverter_na = 1e9*@n.xdut.xp.nsg13_lv_pmos[ids]
let park_na = 1e9*@n.xdut.xqpk.nsg13_lv_pmos[ids]
let mirror_na = 1e9*(@n.xdut.xq1l.nsg13_lv_pmos[ids] + @n.xdut.xq2l.nsg13_lv_pmos[ids])
let sleep_switch_na = 1e9*@n.xdut.xqsl.nsg13_lv_nmos[ids]
let device_sum_na = sleep_inverter_na + output_inverter_na + park_na + mirror_na
print sleep_na sleep_inverter_na output_inverter_na park_na mirror_na sleep_switch_na device_sum_na
echo "rx_dmc_sleep_split finished"
.endc
.end
