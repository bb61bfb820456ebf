fvf block: output level and x range in FVF mode, pass devices as the load

.include cir/ldo_bias.sp
.include cir/ldo_fvf.sp
.include cir/ldo_stage2.sp
.include cir/ldo_pass.sp
.param vdd=1.8

vin VIN 0 {vdd}
ibias VIN IBIAS 2u
rbias VIN IBIAS 50meg
vref vrefsource 0 1.2
rref vrefsource VREF 5k
venb enb 0 {vdd}
ven en 0 0
visns isns 0 0.7
iload VOUT 0 0
cload VOUT 0 100p
xbias VIN 0 IBIAS VOUT pbias vcasn bgood ldo_bias
xfvf VIN 0 VOUT VOUT VREF x en enb IBIAS pbias vcasn vctrl vctrl bgood ldo_fvf
xstage2 VIN 0 x mg enb IBIAS bgood ldo_stage2
xpass VIN 0 VOUT VOUT x mg isns ldo_pass

.control
dc iload 0 2m 0.1m
meas dc vout_0ma_v find v(vout) at=0
meas dc vout_2ma_v find v(vout) at=2m
meas dc x_0ma_v find v(x) at=0
meas dc x_2ma_v find v(x) at=2m
meas dc vrep_v find v(xfvf.vrep) at=0
meas dc vctrl_v find v(vctrl) at=0
let fvf_reg_mv_per_ma = (vout_0ma_v-vout_2ma_v)*1e3/2
print fvf_reg_mv_per_ma
.endc
.end
