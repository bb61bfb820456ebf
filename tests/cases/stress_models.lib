* device headers in two sections, of which the deck calls one
.lib mos
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u as=0 ad=0 ps=0 pd=0
.include stress_params.lib
.if (w > 0)
Nsg13_lv_nmos d g s b lv_nmos_psp w=w l=l
.endif
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=0.35u l=0.34u
.ends sg13_lv_pmos
.subckt sg13_hv_nmos d g s b w=0.35u l=0.45u
.ends sg13_hv_nmos
.endl mos

.lib other
.subckt sg13_lv_pmos d g s
.ends sg13_lv_pmos
.endl other
