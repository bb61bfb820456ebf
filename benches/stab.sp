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
* carries the held state along the sweep. Both sweep sources rest at 0, where these add nothing.
vup up 0 dc 0
vdown down 0 dc 0
bforcefvf FORCE_FVF forcefvf v = v(up) > 0.5 ? 1.2*max(0, 2 - v(up)) : 0
bforce2st FORCE_2ST force2st v = v(down) > 0.5 ? 1.2*max(0, 2 - v(down)) : 0
bsweep 0 reference i = (v(up) > 0.5 ? 200u*max(0, v(up) - 2) : 0) + (v(down) > 0.5 ? 200u*min(1, 3 - v(down)) : 0)
cload VOUT 0 {cload}

* OPERATING-POINT SEEDS
* Newton starts every operating point from the levels of the point solved before it: the control
* section copies them into these parameters after each point (alterparam, then reset), and the
* .nodeset hands them to the solver. Started from zero, Newton failed at almost every point, and gmin
* stepping, source stepping or the transient fallback took 5 to 35 s an operating point, about 40
* minutes a run at slow_cold. The start values are the levels at zero load in FVF mode at tt, those
* that follow VIN written against it. A seed sets where Newton starts, not where it ends.
.param s1=1.2 s2=1.2 s3=0 s4=1.2 s5=0.40 s6=0.40 s7=0.40 s8=0.40 s9=0.66 s10=0.72 s11={vdd} s12=0
+ s13={vdd} s14=0 s15={vdd-0.33} s16=0.72 s17={vdd-0.82} s18=0.92 s19=0.54 s20={vdd-0.56} s21=0
+ s22={vdd-0.03} s23=0.16 s24=0.31 s25=1.2 s26=1.2 s27=0.21 s28=0.23 s29=0.20 s30=0.19 s31=1.25
+ s32={vdd-0.66} s33=0.74 s34=1.2 s35=0.37 s36=0.37 s37=0.04 s38=0 s39={vdd-0.04} s40=0.26 s41=1.2
+ s42={vdd-0.62} s43={vdd} s44={vdd} s45={vdd-0.82} s46=0 s47={vdd-0.46} s48=0 s49={vdd} s50={vdd}
.nodeset v(vout)={s1} v(vsns)={s2} v(mode)={s3} v(load)={s4} v(reference)={s5} v(xload.foot)={s6}
+ v(xload.gate)={s7} v(xload.gated)={s8} v(xload.tail)={s9} v(ibias)={s10} v(xldo.bgood)={s11}
+ v(xldo.en)={s12} v(xldo.enb)={s13} v(xldo.isns)={s14} v(xldo.mg)={s15} v(xldo.nbias)={s16}
+ v(xldo.pbias)={s17} v(xldo.vcasn)={s18} v(xldo.vctrl)={s19} v(xldo.x)={s20}
+ v(xldo.xbias.bgoodb)={s21} v(xldo.xbias.bgsense)={s22} v(xldo.xbias.scas)={s23}
+ v(xldo.xfvf.c3)={s24} v(xldo.xfvf.cmy)={s25} v(xldo.xfvf.cmz)={s26} v(xldo.xfvf.fold)={s27}
+ v(xldo.xfvf.foldr)={s28} v(xldo.xfvf.n3)={s29} v(xldo.xfvf.n3s)={s30} v(xldo.xfvf.o1)={s31}
+ v(xldo.xfvf.o1d)={s32} v(xldo.xfvf.s2)={s33} v(xldo.xfvf.s2off)={s34} v(xldo.xfvf.sa)={s35}
+ v(xldo.xfvf.sb)={s36} v(xldo.xfvf.sfr)={s37} v(xldo.xfvf.sink2)={s38} v(xldo.xfvf.sxr)={s39}
+ v(xldo.xfvf.tail)={s40} v(xldo.xfvf.vrep)={s41} v(xldo.xfvf.xr)={s42} v(xldo.xmodecmp.det)={s43}
+ v(xldo.xmodecmp.hyst)={s44} v(xldo.xmodecmp.lb)={s45} v(xldo.xmodecmp.n1)={s46}
+ v(xldo.xmodecmp.sink)={s47} v(xldo.xstage2.d2)={s48} v(xldo.xstage2.d2x)={s49}
+ v(xldo.xstage2.soff)={s50}

* TIAN PROBE
vprobe VSNS VOUT dc 0 ac 0
iprobe 0 VSNS dc 0 ac 0

* LOAD
vload VOUT load dc 0
xload load reference 0 load_sink
iload 0 reference dc 0

.control
set filetype=ascii
set seeds = ( vout vsns mode load reference xload.foot xload.gate xload.gated xload.tail ibias
+ xldo.bgood xldo.en xldo.enb xldo.isns xldo.mg xldo.nbias xldo.pbias xldo.vcasn xldo.vctrl xldo.x
+ xldo.xbias.bgoodb xldo.xbias.bgsense xldo.xbias.scas xldo.xfvf.c3 xldo.xfvf.cmy xldo.xfvf.cmz
+ xldo.xfvf.fold xldo.xfvf.foldr xldo.xfvf.n3 xldo.xfvf.n3s xldo.xfvf.o1 xldo.xfvf.o1d xldo.xfvf.s2
+ xldo.xfvf.s2off xldo.xfvf.sa xldo.xfvf.sb xldo.xfvf.sfr xldo.xfvf.sink2 xldo.xfvf.sxr
+ xldo.xfvf.tail xldo.xfvf.vrep xldo.xfvf.xr xldo.xmodecmp.det xldo.xmodecmp.hyst xldo.xmodecmp.lb
+ xldo.xmodecmp.n1 xldo.xmodecmp.sink xldo.xstage2.d2 xldo.xstage2.d2x xldo.xstage2.soff )
save i(vload) i(vprobe) $seeds

* Working vectors live in the constants plot, which every later analysis can read and update.
let ratio = 10
let ref = 0
let used = 0
let target = 0
let trip_rise = 0
let trip_fall = 0
let job = 0
let p = 0
let step = 0
let last = 0
let n = 0
let seed = 0
let level = 0
let final = 0
* Every point holds its mode with a force input. The points at 0, 0.1, 1 and 20 mA, at 0.9 I_dn in
* FVF mode and at 1.1 I_up in two-stage mode hold the mode that the trips give at their load, so the
* solver never has to find the comparator's state on its own. The force inputs act on the comparator
* alone, which is outside the small-signal loop.
compose forces_2st values 0 0 1 1 0 1 0 1 1 1 1 1 1 1 1 1 1 1 1
compose forces_fvf values 1 1 0 0 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0
compose targets values 0 100u 1m 20m 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
* The points run in this order, FVF mode first, each mode from its neighbour by load, so that each
* one starts from the levels of a point close to it.
compose order values 0 1 4 6 7 5 9 8 10 11 12 2 13 14 15 16 17 18 3

* Jobs 0 and 1 are the trip sweeps. Then each point runs twice: the first pass reads the load
* mirror's ratio there, and the second lands the load on its target within a fraction of a percent
* and measures the loop gain. Every job hands its last levels on as the next one's seeds.
while job < 2*length(order) + 2

  * TRIP CURRENTS
  * MODE is read against half of VOUT, which holds whether MODE swings to VOUT or to VIN. The rising
  * sweep ends at 2 mA in two-stage mode, where the falling one starts.
  if job = 0
    dc vup 1 3 0.0005
    write stab_up.raw i(vload) v(mode) v(vout)
    let mode_share = v(mode)/v(vout)
    meas dc rise_load find i(vload) when mode_share=0.5 rise=1
    let trip_rise = rise_load
  end
  if job = 1
    dc vdown 1 3 0.0005
    write stab_down.raw i(vload) v(mode) v(vout)
    let mode_share = v(mode)/v(vout)
    meas dc fall_load find i(vload) when mode_share=0.5 fall=1
    let trip_fall = fall_load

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
  end

  * OPERATING POINT
  if job > 1
    let p = order[floor((job - 2)/2)]
    let final = job - 2 - 2*floor((job - 2)/2)
    let target = targets[p]
    let ref = target/ratio
    let level = forces_2st[p]*1.2
    alter vforce2st dc = $&level
    let level = forces_fvf[p]*1.2
    alter vforcefvf dc = $&level
    alter iload dc = $&ref
    op
    let used = ref
    if target > 0
      let ratio = i(vload)/used
    end
    if final = 1
      let force_2st = forces_2st[p]
      let force_fvf = forces_fvf[p]
      settype notype force_2st force_fvf
      set point = "$&p"
      write stab_op_{$point}.raw i(vload) v(mode) v(vout) force_2st force_fvf
    end
  end

  * SEEDS FOR THE NEXT JOB
  let last = length(v(vout)) - 1
  let n = 1
  foreach net $seeds
    if last > 0
      let seed = v($net)[last]
    else
      let seed = v($net)
    end
    set name = "$&n"
    alterparam s$name = $&seed
    let n = n + 1
  end
  reset

  * LOOP GAIN
  if job > 1
    if final = 1
      let level = forces_2st[p]*1.2
      alter vforce2st dc = $&level
      let level = forces_fvf[p]*1.2
      alter vforcefvf dc = $&level
      alter iload dc = $&used
      alter iprobe acmag = 0
      alter vprobe acmag = 1
      ac dec 20 10 1g
      write stab_{$point}_v.raw v(vsns) i(vprobe)
      alter vprobe acmag = 0
      alter iprobe acmag = 1
      ac dec 20 10 1g
      write stab_{$point}_i.raw v(vsns) i(vprobe)
    end
  end
  let job = job + 1
end
.endc
.end
