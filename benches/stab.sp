Regulator loop stability, Tian probe between VOUT and VSNS
.include cir/ldo.sp
.include benches/fixture.sp
.param vdd=1.8 cload=100p

vin VIN 0 dc {vdd}
xenv VIN VREF IBIAS MODE 0 bench_env
xldo VIN 0 VOUT VSNS VREF IBIAS FORCE_2ST FORCE_FVF MODE ldo
vforce2st force2st 0 dc 0
vforcefvf forcefvf 0 dc 0

* TRIP SWEEPS
* Each sweep starts from an operating point with its mode held, releases the force input at its first
* load (from 1 to 2 on its sweep source) and only then moves the load (from 2 to 3), so the solver
* carries the held state along and never needs its transient fallback from zero. Both sweep sources
* rest at 0, where these add nothing.
vup up 0 dc 0
vdown down 0 dc 0
bforcefvf FORCE_FVF forcefvf v = v(up) > 0.5 ? 1.2*max(0, 2 - v(up)) : 0
bforce2st FORCE_2ST force2st v = v(down) > 0.5 ? 1.2*max(0, 2 - v(down)) : 0
bsweep 0 reference i = (v(up) > 0.5 ? 200u*max(0, v(up) - 2) : 0) + (v(down) > 0.5 ? 200u*min(1, 3 - v(down)) : 0)
cload VOUT 0 {cload}

* Newton starts from the bias bank's settled levels, which no force input changes. From zero its first
* operating point at tt and 100 pF fell back to a transient from zero, which stopped on a timestep too small.
.nodeset v(xldo.nbias)=0.72 v(xldo.pbias)={vdd-0.82} v(xldo.vcasn)=0.92 v(xldo.bgood)={vdd} v(xldo.xbias.bgsense)={vdd} v(xldo.vctrl)=0.53 v(xldo.xfvf.o1)=1.3 v(vout)=1.2

* TIAN PROBE
vprobe VSNS VOUT dc 0 ac 0
iprobe 0 VSNS dc 0 ac 0

* LOAD
vload VOUT load dc 0
xload load reference 0 load_sink
iload 0 reference dc 0

.control
set filetype=ascii

* Working vectors live in the constants plot, which every later analysis can read and update.
let ratio = 10
let ref = 0
let target = 0
let trip_rise = 0
let trip_fall = 0
let k = 0
let step = 0
* Every point holds its mode with a force input. The points at 0, 0.1, 1 and 20 mA, at 0.9 I_dn in
* FVF mode and at 1.1 I_up in two-stage mode hold the mode that the trips give at their load, so no
* operating point needs the solver's transient fallback (a power-up from zero), which stopped on a
* timestep too small at one point or another once bgood held the pass gates through power-up. The
* force inputs act on the comparator alone, which is outside the small-signal loop.
compose forces_2st values 0 0 1 1 0 1 0 1 1 1 1 1 1 1 1 1 1 1 1
compose forces_fvf values 1 1 0 0 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0
compose targets values 0 100u 1m 20m 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0

* TRIP CURRENTS
* MODE is read against half of VOUT, which holds whether MODE swings to VOUT or to VIN.
save i(vload) v(mode) v(vout)
dc vup 1 3 0.0005
write stab_up.raw i(vload) v(mode) v(vout)
let mode_share = v(mode)/v(vout)
meas dc rise_load find i(vload) when mode_share=0.5 rise=1
let trip_rise = rise_load
dc vdown 1 3 0.0005
write stab_down.raw i(vload) v(mode) v(vout)
let mode_share = v(mode)/v(vout)
meas dc fall_load find i(vload) when mode_share=0.5 fall=1
let trip_fall = fall_load
alter vup dc = 0
alter vdown dc = 0

* LOADS BY THE TRIPS
let targets[4] = 0.9*trip_fall
let targets[5] = 0.9*trip_fall
let targets[6] = 1.1*trip_rise
let targets[7] = 1.1*trip_rise
let step = 0
while step < 10
  let targets[9 + step] = 0.9*trip_fall*exp(ln(20m/(0.9*trip_fall))*step/9)
  let step = step + 1
end

* LOOP GAIN AT EACH POINT
save i(vload) v(mode) v(vout) v(vsns) i(vprobe)
while k < length(targets)
  let target = targets[k]

  * The mirror's ratio is corrected once from the operating point, so the load lands on its target
  * within a fraction of a percent. Each op at slow_cold can fall back to a transient, so a third one
  * kept the run at slow_cold and 20 pF from finishing in 30 minutes.
  let level = forces_2st[k]*1.2
  alter vforce2st dc = $&level
  let level = forces_fvf[k]*1.2
  alter vforcefvf dc = $&level
  let ref = target/ratio
  let step = 0
  while step < 2
    alter iload dc = $&ref
    op
    if target > 0
      let ref = ref*target/i(vload)
    end
    let step = step + 1
  end
  let force_2st = forces_2st[k]
  let force_fvf = forces_fvf[k]
  set point = "$&k"
  write stab_op_{$point}.raw i(vload) v(mode) v(vout) force_2st force_fvf

  alter iprobe acmag = 0
  alter vprobe acmag = 1
  ac dec 20 10 1g
  write stab_{$point}_v.raw v(vsns) i(vprobe)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 10 1g
  write stab_{$point}_i.raw v(vsns) i(vprobe)
  let k = k + 1
end
.endc
.end
