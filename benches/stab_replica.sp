Replica bias loop stability, Tian probe between the FVF block's pins vamp and vctrl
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
* The instances of the top level (ldo), except that vamp and vctrl, which the top level joins,
* are two nets here with the probe between them.
xbias VIN 0 IBIAS VOUT pbias vcasn bgood ldo_bias
xfvf VIN 0 VOUT VSNS VREF x en enb IBIAS pbias vcasn vamp vctrl bgood ldo_fvf
xstage2 VIN 0 x mg enb IBIAS bgood ldo_stage2
xmodecmp VIN 0 VOUT isns IBIAS bgood FORCE_2ST 0 en enb MODE ldo_modecmp
xpass VIN 0 VOUT VOUT x mg isns ldo_pass
xroutes 0 x mg isns en enb IBIAS pbias vcasn bgood ldo_routes
vforce2st FORCE_2ST 0 dc 0
vsense VSNS VOUT dc 0
cload VOUT 0 {cload}

* TIAN PROBE
* vprobe runs from vamp (positive) to vctrl, and the current goes into vamp.
vprobe vamp vctrl dc 0 ac 0
iprobe 0 vamp dc 0 ac 0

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
  save v(vamp) i(vprobe) v(mode) v(vout)
  op
  write replica_op_{$point}.raw v(mode) v(vout)
  save v(vamp) i(vprobe)
  alter iprobe acmag = 0
  alter vprobe acmag = 1
  ac dec 20 10 1g
  write replica_{$point}_v.raw v(vamp) i(vprobe)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 10 1g
  write replica_{$point}_i.raw v(vamp) i(vprobe)
  let k = k + 1
end
.endc
.end
