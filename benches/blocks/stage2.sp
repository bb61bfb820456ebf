stage 2 block: main current against the subsidiary current in two-stage mode

.include cir/ldo_bias.sp
.include cir/ldo_stage2.sp
.include cir/ldo_pass.sp
.param vdd=1.8

vin VIN 0 {vdd}
ibias VIN IBIAS 2u
rbias VIN IBIAS 50meg
vout VOUT 0 1.2
venb enb 0 0
vx x 0 1.2
visns isns 0 0.7
xbias VIN 0 IBIAS VOUT pbias vcasn bgood ldo_bias
xstage2 VIN 0 x mg enb IBIAS bgood ldo_stage2
xpass VIN 0 VOUT VOUT x mg isns ldo_pass

.control
* The pass block has one VOUT pin, so M_MAIN's current is the difference of two sweeps of x:
* stage 2 off (enb at VIN, M_SUB alone) and stage 2 on.
* The sweep starts 0.2 V below VIN, where M_SUB is still off at every corner and supply.
op
let vgate_off = v(vin)
set gate_off = "$&vgate_off"
let vx_start = vgate_off - 0.2
set x_start = "$&vx_start"
alter venb = $gate_off
dc vx $x_start 0.5 -0.005
set off_plot = $curplot
alter venb = 0
dc vx $x_start 0.5 -0.005
let isub = {$off_plot}.i(vout)
let imain = i(vout) - {$off_plot}.i(vout)
meas dc entry_sub find isub when imain=0.1m
meas dc main_at_2ma_sub find imain when isub=2m
let entry_sub_ma = entry_sub*1e3
let gain_at_2ma = main_at_2ma_sub/2m
print entry_sub_ma gain_at_2ma
.endc
.end
