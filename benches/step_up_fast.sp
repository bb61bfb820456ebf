Regulator load step from 0 to 20 mA, its edge set by the parameter edge (200 ns)
.include cir/ldo.sp
.include benches/fixture.sp
.param vdd=1.8 cload=100p edge=200n

vin VIN 0 dc {vdd}
xenv VIN VREF IBIAS MODE 0 bench_env
xldo VIN 0 VOUT VSNS VREF IBIAS 0 0 MODE ldo
vsense VSNS VOUT dc 0
cload VOUT 0 {cload}

* LOAD
vload VOUT load dc 0
xload load reference 0 load_sink
vlref drive reference dc 0
iload 0 drive pwl(0 0 10u 0 {10u+edge} 2m)

.control
set filetype=ascii
save v(vout) i(vload) i(vlref)
tran 1n 25u 0 2n
write step_up_fast.raw v(vout) i(vload) i(vlref)
.endc
.end
