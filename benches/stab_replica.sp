Replica bias loop stability, Tian probe at vprobe_rep
.include cir/ldo.sp
.include benches/fixture.sp
.param vdd=1.8 cload=100p

vin VIN 0 dc {vdd}
xenv VIN VREF IBIAS MODE 0 bench_env
xldo VIN 0 VOUT VSNS VREF IBIAS FORCE_2ST 0 MODE ldo
vforce2st FORCE_2ST 0 dc 0
vsense VSNS VOUT dc 0
cload VOUT 0 {cload}

* TIAN PROBE
* vprobe_rep inside the FVF block runs from vamp (positive) to vctrl, and the current goes into vamp.
iprobe 0 xldo.xfvf.vamp dc 0 ac 0

* LOAD
vload VOUT load dc 0
xload load reference 0 load_sink
iload 0 reference dc 0

.control
set filetype=ascii
let k = 0

* FVF mode at 0 mA, then two-stage mode at 20 mA
while k < 2
  set point = "$&k"
  if k > 0
    alter vforce2st dc = 1.2
    alter iload dc = 2m
  end
  save v(xldo.xfvf.vamp) i(v.xldo.xfvf.vprobe_rep) v(mode) v(vout)
  op
  write replica_op_{$point}.raw v(mode) v(vout)
  save v(xldo.xfvf.vamp) i(v.xldo.xfvf.vprobe_rep)
  alter iprobe acmag = 0
  alter v.xldo.xfvf.vprobe_rep acmag = 1
  ac dec 20 10 1g
  write replica_{$point}_v.raw v(xldo.xfvf.vamp) i(v.xldo.xfvf.vprobe_rep)
  alter v.xldo.xfvf.vprobe_rep acmag = 0
  alter iprobe acmag = 1
  ac dec 20 10 1g
  write replica_{$point}_i.raw v(xldo.xfvf.vamp) i(v.xldo.xfvf.vprobe_rep)
  let k = k + 1
end
.endc
.end
