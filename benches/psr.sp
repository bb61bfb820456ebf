Regulator supply rejection at 10 mA
.include cir/ldo.sp
.include benches/fixture.sp
.param vdd=1.8 cload=100p

vin VIN 0 dc {vdd} ac 1
xenv VIN VREF IBIAS MODE 0 bench_env
* 10 mA lies far above the rising trip, so FORCE_2ST holds the mode the regulator has there anyway.
* Free, the operating point fell back to a transient from zero, which stopped on a timestep too small
* at fast_hot. The comparator is outside the small-signal path.
xldo VIN 0 VOUT VSNS VREF IBIAS force2st 0 MODE ldo
vforce2st force2st 0 dc 1.2
vsense VSNS VOUT dc 0
cload VOUT 0 {cload}

* LOAD
vload VOUT load dc 0
xload load reference 0 load_sink
iload 0 reference dc 1m

.control
set filetype=ascii
let ref = 1m
let step = 0

* The mirror's ratio is corrected twice from the operating point, so the load lands on 10 mA.
save i(vload)
while step < 3
  alter iload dc = $&ref
  op
  let ref = ref*10m/i(vload)
  let step = step + 1
end
write psr_op.raw i(vload)

save v(vin) v(vout)
ac dec 20 1k 100meg
write psr.raw v(vin) v(vout)
.endc
.end
