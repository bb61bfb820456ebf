Regulator start-up, input from 0 in 1 us and in 10 us, at 0 and 20 mA
.include cir/ldo.sp
.include benches/fixture.sp
.param vdd=1.8 cload=100p ramp=1u iref=0

vin VIN 0 pwl(0 0 {ramp} {vdd})
xenv VIN VREF IBIAS MODE 0 bench_env
xldo VIN 0 VOUT VSNS VREF IBIAS 0 0 MODE ldo
vsense VSNS VOUT dc 0
cload VOUT 0 {cload}

* LOAD
vload VOUT load dc 0
xload load reference 0 load_sink
iload 0 reference dc {iref}

.control
set filetype=ascii

* CASES
* reset drops the save list, so every case saves again.
save v(vout) v(vin) i(vload)
tran 5n 100u 0 20n
write startup_ramp1_0ma.raw v(vout) v(vin) i(vload)

alterparam iref=2m
reset
save v(vout) v(vin) i(vload)
tran 5n 100u 0 20n
write startup_ramp1_20ma.raw v(vout) v(vin) i(vload)

alterparam ramp=10u
alterparam iref=0
reset
save v(vout) v(vin) i(vload)
tran 5n 100u 0 20n
write startup_ramp10_0ma.raw v(vout) v(vin) i(vload)

alterparam iref=2m
reset
save v(vout) v(vin) i(vload)
tran 5n 100u 0 20n
write startup_ramp10_20ma.raw v(vout) v(vin) i(vload)
.endc
.end
