Regulator start-up, input from 0 in 10 us, at 0 and 20 mA
.include cir/ldo.sp
.include benches/fixture.sp
.param vdd=1.8 cload=100p

vin VIN 0 pwl(0 0 10u {vdd})
xenv VIN VREF IBIAS MODE 0 bench_env
xldo VIN 0 VOUT VSNS VREF IBIAS 0 0 MODE ldo
vsense VSNS VOUT dc 0
cload VOUT 0 {cload}

* LOAD
vload VOUT load dc 0
xload load reference 0 load_sink
iload 0 reference dc 0

.control
set filetype=ascii
save v(vout) v(vin) i(vload)
tran 5n 100u 0 20n
write startup_0.raw v(vout) v(vin) i(vload)
alter iload dc = 2m
tran 5n 100u 0 20n
write startup_1.raw v(vout) v(vin) i(vload)
.endc
.end
