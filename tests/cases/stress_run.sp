* run at tt, 1.8 V, 27 C
.lib stress_models.lib mos
.option seed=1 method=gear
.temp 27
.param vdd=1.8
.include stress_cells.spice
.subckt top VIN GND OUT BIAS
xcore VIN GND OUT BIAS core
xhv VIN BIAS hv GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
rhv hv GND 1meg
.ends top
vin VIN 0 pwl(0 0 1u {vdd})
xtop VIN 0 VOUT bias top
rbias bias 0 1meg
.control
save v(vout) v(vin) v(bias) v(xtop.xcore.n1) v(xtop.xcore.xinner.tail)
tran 5n 10u
write stress_ramp1.raw
.endc
.end
