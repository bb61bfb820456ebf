pass block: drive at the headroom corner gate voltages and sense ratio

.include cir/ldo_pass.sp
.param vdd=1.8

vin VIN 0 {vdd}
vout VOUT 0 1.2
vx x 0 0.35
vmg mg 0 0.15
visns isns 0 1.0
xpass VIN 0 VOUT x mg isns ldo_pass

.control
op
let sub_ma = -i(v.xpass.vsub)*1e3
let main_ma = -i(v.xpass.vmain)*1e3
let sense_ratio = (-i(v.xpass.vsub)-i(v.xpass.vmain))/i(visns)
print sub_ma main_ma sense_ratio
let vmg_off = v(vin)
let vx_light = v(vin)-0.75
alter vmg = $&vmg_off
alter vx = $&vx_light
op
let sub_light_ua = -i(v.xpass.vsub)*1e6
let sense_ratio_light = -i(v.xpass.vsub)/i(visns)
print sub_light_ua sense_ratio_light
.endc
.end
