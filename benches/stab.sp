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
* load (from 1 to 1.2 on its sweep source) and only then moves the load between zero and 0.6 mA (from
* 1.2 to 2.2), well past every trip, so the solver carries the held state along the sweep. Both sweep
* sources rest at 0, where these add nothing.
vup up 0 dc 0
vdown down 0 dc 0
bforcefvf FORCE_FVF forcefvf v = v(up) > 0.5 ? 6*max(0, 1.2 - v(up)) : 0
bforce2st FORCE_2ST force2st v = v(down) > 0.5 ? 6*max(0, 1.2 - v(down)) : 0
bsweep 0 reference i = (v(up) > 0.5 ? 60u*max(0, v(up) - 1.2) : 0) + (v(down) > 0.5 ? 60u*min(1, 2.2 - v(down)) : 0)
cload VOUT 0 {cload}

* OPERATING-POINT SEEDS
* Newton starts every operating point from the levels of the point solved before it: the control
* section copies them into these parameters after each point (alterparam, then reset), and the
* .nodeset hands them to the solver. Started from zero, Newton failed at almost every point, and gmin
* stepping, source stepping or the transient fallback took 5 to 35 s an operating point, about 40
* minutes a run at slow_cold. The start values are the levels at zero load in FVF mode at slow_cold,
* tt and fast_hot, told apart by vdd (1.5, 1.8 and 2.0 V) and weighted by a parabola in it, because
* from the tt levels the first operating point at slow_cold needed gmin and source stepping. poff, the
* diode of I_off, starts from pbias's levels, which it copies. A seed sets where Newton starts, not
* where it ends.
.param wslow={(vdd-1.8)*(vdd-2)/0.15} wtyp={(vdd-1.5)*(2-vdd)/0.06} wfast={(vdd-1.5)*(vdd-1.8)/0.1}
.param s1={1.1946*wslow+1.199*wtyp+1.2012*wfast} s2={1.1946*wslow+1.199*wtyp+1.2012*wfast}
+ s3={0*wslow+0*wtyp+0*wfast} s4={1.1946*wslow+1.199*wtyp+1.2012*wfast}
+ s5={0.5581*wslow+0.4037*wtyp+0.212*wfast} s6={0.5237*wslow+0.4037*wtyp+0.212*wfast}
+ s7={0.5581*wslow+0.4037*wtyp+0.212*wfast} s8={0.5581*wslow+0.4037*wtyp+0.212*wfast}
+ s9={0.5375*wslow+0.6574*wtyp+0.7957*wfast} s10={0.8097*wslow+0.7215*wtyp+0.6159*wfast}
+ s11={1.5*wslow+1.8*wtyp+2*wfast} s12={0*wslow+0*wtyp+0*wfast} s13={1.5*wslow+1.8*wtyp+2*wfast}
+ s14={0.0002*wslow+0.0002*wtyp+0.0003*wfast} s15={0.9864*wslow+1.4717*wtyp+1.8944*wfast}
+ s16={0.5752*wslow+0.9777*wtyp+1.3033*wfast} s17={0.9927*wslow+0.9242*wtyp+0.8463*wfast}
+ s18={0.5073*wslow+0.5372*wtyp+0.587*wfast} s19={0.7982*wslow+1.2417*wtyp+1.6145*wfast}
+ s20={0*wslow+0*wtyp+0*wfast} s21={1.489*wslow+1.7704*wtyp+1.9518*wfast}
+ s22={0.1434*wslow+0.1551*wtyp+0.1726*wfast} s23={0.3683*wslow+0.3101*wtyp+0.2465*wfast}
+ s24={1.1946*wslow+1.199*wtyp+1.2012*wfast} s25={1.1946*wslow+1.199*wtyp+1.2012*wfast}
+ s26={0.1784*wslow+0.2117*wtyp+0.247*wfast} s27={0.1987*wslow+0.2261*wtyp+0.2569*wfast}
+ s28={0.1886*wslow+0.2002*wtyp+0.1923*wfast} s29={0.1817*wslow+0.1936*wtyp+0.1848*wfast}
+ s30={1.3174*wslow+1.253*wtyp+1.1926*wfast} s31={0.7098*wslow+1.1387*wtyp+1.4971*wfast}
+ s32={0.4116*wslow+0.7401*wtyp+0.8189*wfast} s33={1.1946*wslow+1.199*wtyp+1.2012*wfast}
+ s34={0.2991*wslow+0.3701*wtyp+0.4543*wfast} s35={0.2986*wslow+0.3701*wtyp+0.4544*wfast}
+ s36={0.0364*wslow+0.0412*wtyp+0.0475*wfast} s37={0*wslow+0*wtyp+0*wfast}
+ s38={1.4623*wslow+1.7562*wtyp+1.9493*wfast} s39={0.143*wslow+0.2558*wtyp+0.3808*wfast}
+ s40={1.1973*wslow+1.1996*wtyp+1.2009*wfast} s41={0.7504*wslow+1.1803*wtyp+1.5361*wfast}
+ s42={1.5*wslow+1.8*wtyp+2*wfast} s43={1.5*wslow+1.8*wtyp+2*wfast}
+ s44={0.5688*wslow+0.9752*wtyp+1.3041*wfast} s45={0*wslow+0*wtyp+0*wfast}
+ s46={0.9377*wslow+1.3354*wtyp+1.5259*wfast} s47={0*wslow+0*wtyp+0*wfast}
+ s48={1.5*wslow+1.8*wtyp+2*wfast} s49={1.5*wslow+1.8*wtyp+2*wfast}
+ s50={0.5752*wslow+0.9777*wtyp+1.3033*wfast}
.nodeset v(vout)={s1} v(vsns)={s2} v(mode)={s3} v(load)={s4} v(reference)={s5} v(xload.foot)={s6}
+ v(xload.gate)={s7} v(xload.gated)={s8} v(xload.tail)={s9} v(ibias)={s10} v(xldo.bgood)={s11}
+ v(xldo.en)={s12} v(xldo.enb)={s13} v(xldo.isns)={s14} v(xldo.mg)={s15} v(xldo.pbias)={s16}
+ v(xldo.vcasn)={s17} v(xldo.vctrl)={s18} v(xldo.x)={s19} v(xldo.xbias.bgoodb)={s20}
+ v(xldo.xbias.bgsense)={s21} v(xldo.xbias.scas)={s22} v(xldo.xfvf.c3)={s23} v(xldo.xfvf.cmy)={s24}
+ v(xldo.xfvf.cmz)={s25} v(xldo.xfvf.fold)={s26} v(xldo.xfvf.foldr)={s27} v(xldo.xfvf.n3)={s28}
+ v(xldo.xfvf.n3s)={s29} v(xldo.xfvf.o1)={s30} v(xldo.xfvf.o1d)={s31} v(xldo.xfvf.s2)={s32}
+ v(xldo.xfvf.s2off)={s33} v(xldo.xfvf.sa)={s34} v(xldo.xfvf.sb)={s35} v(xldo.xfvf.sfr)={s36}
+ v(xldo.xfvf.sink2)={s37} v(xldo.xfvf.sxr)={s38} v(xldo.xfvf.tail)={s39} v(xldo.xfvf.vrep)={s40}
+ v(xldo.xfvf.xr)={s41} v(xldo.xmodecmp.det)={s42} v(xldo.xmodecmp.hyst)={s43}
+ v(xldo.xmodecmp.lb)={s44} v(xldo.xmodecmp.n1)={s45} v(xldo.xmodecmp.sink)={s46}
+ v(xldo.xstage2.d2)={s47} v(xldo.xstage2.d2x)={s48} v(xldo.xstage2.soff)={s49}
+ v(xldo.xstage2.poff)={s50}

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
+ xldo.bgood xldo.en xldo.enb xldo.isns xldo.mg xldo.pbias xldo.vcasn xldo.vctrl xldo.x
+ xldo.xbias.bgoodb xldo.xbias.bgsense xldo.xbias.scas xldo.xfvf.c3 xldo.xfvf.cmy xldo.xfvf.cmz
+ xldo.xfvf.fold xldo.xfvf.foldr xldo.xfvf.n3 xldo.xfvf.n3s xldo.xfvf.o1 xldo.xfvf.o1d xldo.xfvf.s2
+ xldo.xfvf.s2off xldo.xfvf.sa xldo.xfvf.sb xldo.xfvf.sfr xldo.xfvf.sink2 xldo.xfvf.sxr
+ xldo.xfvf.tail xldo.xfvf.vrep xldo.xfvf.xr xldo.xmodecmp.det xldo.xmodecmp.hyst xldo.xmodecmp.lb
+ xldo.xmodecmp.n1 xldo.xmodecmp.sink xldo.xstage2.d2 xldo.xstage2.d2x xldo.xstage2.soff
+ xldo.xstage2.poff )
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
  * sweep ends at 0.6 mA in two-stage mode, where the falling one starts. Steps of 0.6 uA of load.
  if job = 0
    dc vup 1 2.2 0.001
    write stab_up.raw i(vload) v(mode) v(vout)
    let mode_share = v(mode)/v(vout)
    meas dc rise_load find i(vload) when mode_share=0.5 rise=1
    let trip_rise = rise_load
  end
  if job = 1
    dc vdown 1 2.2 0.001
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
