pass block: drive at the headroom corner gate voltages and sense ratios at full and light drive

.include cir/ldo_pass.sp
.param vdd=1.8

vin VIN 0 {vdd}
vout VOUT 0 1.2
vx x 0 0.35
vmg mg 0 0.15
visns isns 0 1.0
xpass VIN 0 VOUT VOUT x mg isns ldo_pass

.control
* One pass device at a time: the block has one VOUT pin, so the other device's gate is held at VIN.
* Each op makes a new plot, so each figure is printed before the next op.
op
let vgate_off = v(vin)
set gate_off = "$&vgate_off"
alter vmg = $gate_off
op
let sub_ma = i(vout)*1e3
let sense_ratio_sub = i(vout)/i(visns)
print sub_ma sense_ratio_sub
alter vx = $gate_off
alter vmg = 0.15
op
let main_ma = i(vout)*1e3
let sense_ratio_main = i(vout)/i(visns)
print main_ma sense_ratio_main
let vx_light = $gate_off - 0.75
set x_light = "$&vx_light"
alter vmg = $gate_off
alter vx = $x_light
op
let sub_light_ua = i(vout)*1e6
let sense_ratio_light = i(vout)/i(visns)
print sub_light_ua sense_ratio_light
* The same light drive on M_MAIN prints sense_ratio_light a second time, so the row judges both devices.
alter vx = $gate_off
alter vmg = $x_light
op
let main_light_ua = i(vout)*1e6
let sense_ratio_light = i(vout)/i(visns)
print main_light_ua sense_ratio_light
.endc
.end
