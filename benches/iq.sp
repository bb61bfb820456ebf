Regulator input current at zero load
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
iload 0 reference dc 0

.control
set filetype=ascii
save i(vin)
tran 10n 100u 0 50n
write iq.raw i(vin)
.endc
.end
