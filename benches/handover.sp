Regulator mode handover on a slow load ramp, 0 to 20 mA and back
.include cir/ldo.sp
.include benches/fixture.sp
.param vdd=1.8 cload=100p
* The ramp start stopped on a timestep too small at VREF at tt and fast_hot with the default 1 pA abstol.
.options abstol=1e-10

vin VIN 0 dc {vdd}
xenv VIN VREF IBIAS MODE 0 bench_env
xldo VIN 0 VOUT VSNS VREF IBIAS 0 0 MODE ldo
vsense VSNS VOUT dc 0
cload VOUT 0 {cload}

* LOAD
vload VOUT load dc 0
xload load reference 0 load_sink
vlref drive reference dc 0
iload 0 drive pwl(0 0 20u 0 120u 2m 220u 0)

.control
set filetype=ascii
save v(vout) v(mode) i(vload) i(vlref)
* Steps of at most 10 ns: with 20 ns, mismatch sample 9 at tt and the crossing ff_wcs stopped on a
* timestep too small at VREF 1 us into the ramp, before the mode change.
tran 10n 230u 0 10n
write handover.raw v(vout) v(mode) i(vload) i(vlref)
.endc
.end
