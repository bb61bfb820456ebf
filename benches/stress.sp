Regulator terminal voltages of the thin-oxide devices at power-up and with VREF or IBIAS missing
.include cir/ldo.sp
.param vdd=1.8 cload=100p ramp=1u vref_start=1.2 ibias=2u

vin VIN 0 pwl(0 0 {ramp} {vdd})
xldo VIN 0 VOUT VSNS VREF IBIAS 0 0 MODE ldo
vsense VSNS VOUT dc 0
cload VOUT 0 {cload}

* SOURCES AROUND THE REGULATOR
* Those of bench_env, with VREF's start and IBIAS's current set by case. With IBIAS missing, only
* the source's 50 Mohm stays (a few tens of nA). An open pin would hang on the solver's 1 Tohm shunt
* alone and leave the bias bank's operating point to the solver.
vref ref 0 pwl(0 {vref_start} 50u {vref_start} 51u 1.2)
rref ref VREF 5k
ibias VIN IBIAS dc {ibias}
rbias VIN IBIAS 50meg
cmode MODE 0 100f

.control
set filetype=ascii
* Every net on a terminal of an sg13_lv device, and VOUT. A net missing here fails the post. reset
* drops the save list, so every case saves again.
alias savenets save v(vout) v(vin) v(vsns) v(xldo.vctrl) v(xldo.xfvf.s2off) v(xldo.xfvf.c3) v(xldo.xfvf.fold) v(xldo.xfvf.foldr) v(xldo.xfvf.n3s) v(xldo.xfvf.s2) v(xldo.xfvf.sink2) v(xldo.xfvf.vrep)

* CASES
savenets
tran 5n 60u 0 10n
write stress_ramp1.raw

alterparam ramp=10u
reset
savenets
tran 5n 70u 0 10n
write stress_ramp10.raw

alterparam vref_start=0
reset
savenets
tran 5n 100u 0 10n
write stress_vref_late.raw

alterparam ramp=1u
alterparam vref_start=1.2
alterparam ibias=0
reset
savenets
tran 5n 100u 0 10n
write stress_no_ibias.raw
.endc
.end
