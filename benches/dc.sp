Regulator output against load, 0 to 20 mA and back
.include cir/ldo.sp
.include benches/fixture.sp
.param vdd=1.8 cload=100p

vin VIN 0 dc {vdd}
xenv VIN VREF IBIAS MODE 0 bench_env
xldo VIN 0 VOUT VSNS VREF IBIAS 0 0 MODE ldo
vsense VSNS VOUT dc 0
cload VOUT 0 {cload}

* LOAD
* The reference runs to 220 uA so that the load passes 20 mA at every corner.
vload VOUT load dc 0
xload load reference 0 load_sink
iload 0 reference dc 0

.control
set filetype=ascii
save v(vout) i(vload) v(xldo.x) v(xldo.xfvf.fold)
dc iload 0 2.2m 10u
write dc_up.raw v(vout) i(vload) v(xldo.x) v(xldo.xfvf.fold)
dc iload 2.2m 0 -10u
write dc_down.raw v(vout) i(vload) v(xldo.x) v(xldo.xfvf.fold)
.endc
.end
