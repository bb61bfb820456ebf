Regulator load step from 0 to 20 mA with a 1 us edge
.include cir/ldo.sp
.include benches/fixture.sp
.param vdd=1.8 cload=100p

vin VIN 0 dc {vdd}
xenv VIN VREF IBIAS MODE 0 bench_env
xldo VIN 0 VOUT VSNS VREF IBIAS 0 0 MODE ldo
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
save v(vout) v(mode) i(vload) i(vlref)
tran 1n 30u 0 2n
write step_up.raw v(vout) v(mode) i(vload) i(vlref)
.endc
.end
