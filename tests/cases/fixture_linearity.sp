Load driver ratio from 0.1 to 20 mA, and its standing load, at VOUT 1.1, 1.2 and 1.3 V
.lib cornerMOShv.lib mos_tt
.include benches/fixture.sp
.temp 27

vout VOUT 0 dc 1.2
vload VOUT load dc 0
xload load reference 0 load_sink
vlref drive reference dc 0
iload 0 drive dc 0

.control
set filetype=ascii
save i(vload) i(vlref)
alter vout dc = 1.1
dc iload 10u 2m 5u
write linearity_1.raw i(vload) i(vlref)
alter vout dc = 1.2
dc iload 10u 2m 5u
write linearity_2.raw i(vload) i(vlref)
alter vout dc = 1.3
dc iload 10u 2m 5u
write linearity_3.raw i(vload) i(vlref)

* STANDING LOAD AT ZERO REFERENCE
alter iload dc = 0
alter vout dc = 1.1
op
write standing_1.raw i(vload)
alter vout dc = 1.2
op
write standing_2.raw i(vload)
alter vout dc = 1.3
op
write standing_3.raw i(vload)
.endc
.end
