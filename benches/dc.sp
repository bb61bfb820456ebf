Regulator output against load, each mode held over its own range
.include cir/ldo.sp
.include benches/fixture.sp
.param vdd=1.8 cload=100p

vin VIN 0 dc {vdd}
xenv VIN VREF IBIAS MODE 0 bench_env
xldo VIN 0 VOUT VSNS VREF IBIAS force_2st force_fvf MODE ldo
vsense VSNS VOUT dc 0
cload VOUT 0 {cload}

* MODE HELD
* A sweep through the comparator's hysteresis asks Newton to jump from one mode to the other, and
* that failed in some mismatch samples. Each mode is held instead: FVF mode from zero to 0.6 mA,
* past every rising trip, and two-stage mode from 22 mA down to 0.05 mA, below every falling trip.
* Every DC point of the regulator lies on one of the two curves, and the points of a mode beyond
* its own trip only widen the window.
vforce_2st force_2st 0 dc 0
vforce_fvf force_fvf 0 dc 1.2

* LOAD
* The reference runs to 220 uA so that the load passes 20 mA at every corner.
vload VOUT load dc 0
xload load reference 0 load_sink
iload 0 reference dc 0

.control
set filetype=ascii
* The input current is kept for the datasheet's ground current against load.
save v(vout) i(vload) v(xldo.x) v(xldo.xfvf.fold) i(vin)
dc iload 0 60u 2u
write dc_fvf.raw v(vout) i(vload) v(xldo.x) v(xldo.xfvf.fold) i(vin)
alter vforce_fvf dc = 0
alter vforce_2st dc = 1.2
dc iload 2.195m 5u -15u
write dc_2st.raw v(vout) i(vload) v(xldo.x) v(xldo.xfvf.fold) i(vin)
.endc
.end
