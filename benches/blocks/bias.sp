bias block: operating point and unit currents

.include cir/ldo_bias.sp
.param vdd=1.8

vin VIN 0 {vdd}
ibias VIN IBIAS 2u
rbias VIN IBIAS 50meg
vout VOUT 0 1.2
xbias VIN 0 IBIAS VOUT pbias vcasn bgood ldo_bias

* UNIT LOADS
xsink dsink IBIAS 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsink dsink 0 0.3
xsource dsource pbias VIN VIN sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsource dsource 0 1.0

.control
op
let sink_unit_ua = -i(vsink)*1e6
let source_unit_ua = i(vsource)*1e6
let bleed_ua = -i(vout)*1e6
let supply_ua = -i(vin)*1e6
let ibias_v = v(IBIAS)
let pbias_drop_v = v(vin)-v(pbias)
let vcasn_v = v(vcasn)
print sink_unit_ua source_unit_ua bleed_ua supply_ua ibias_v pbias_drop_v vcasn_v
.endc
.end
