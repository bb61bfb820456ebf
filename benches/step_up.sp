Regulator load step from 0 to 20 mA with a 1 us edge
.include cir/ldo_bias.sp
.include cir/ldo_fvf.sp
.include cir/ldo_stage2.sp
.include cir/ldo_modecmp.sp
.include cir/ldo_pass.sp
.include cir/ldo_routes.sp
.include benches/fixture.sp
.param vdd=1.8 cload=100p

vin VIN 0 dc {vdd}
xenv VIN VREF IBIAS MODE 0 bench_env
* THE REGULATOR, FROM ITS BLOCKS
* The instances of the top level (ldo), except that M_MAIN's drain pin reaches VOUT through vmain,
* so that the time to M_MAIN conducting can be read.
xbias VIN 0 IBIAS VOUT pbias vcasn bgood ldo_bias
xfvf VIN 0 VOUT VSNS VREF x en enb IBIAS pbias vcasn vctrl vctrl bgood ldo_fvf
xstage2 VIN 0 x mg enb IBIAS bgood ldo_stage2
xmodecmp VIN 0 VOUT isns IBIAS bgood 0 0 en enb MODE ldo_modecmp
xpass VIN 0 VOUT VMAIN x mg isns ldo_pass
xroutes 0 x mg isns en enb IBIAS pbias vcasn bgood ldo_routes
vmain VOUT VMAIN dc 0
vsense VSNS VOUT dc 0
cload VOUT 0 {cload}

* LOAD
vload VOUT load dc 0
xload load reference 0 load_sink
vlref drive reference dc 0
iload 0 drive pwl(0 0 10u 0 11u {2m*step_on})
itrip 0 drive dc 0
.param step_on=0

.control
set filetype=ascii

* RISING TRIP
* Swept up from zero load with both force inputs low, as in stab. The sweep runs on its own DC
* source with the step held at zero, because a point that falls back to a transient operating
* point would follow the step's PWL to 20 mA.
save i(vload) v(mode) v(vout)
dc itrip 0 50u 50n
write step_up_trip.raw i(vload) v(mode) v(vout)

* STEP
alterparam step_on=1
reset
save v(vout) v(mode) i(vload) i(vlref) i(vmain) i(vin)
tran 1n 30u 0 2n
write step_up.raw v(vout) v(mode) i(vload) i(vlref) i(vmain) i(vin)
.endc
.end
