Tian probe on an ideal two-pole loop
.param gm1=1m r1=100k c1=1n gm2=10m r2=1k c2=100p rin=1e15

* FORWARD PATH FROM VSNS TO VOUT, INVERTING
g1 0 p VSNS 0 {gm1}
r1 p 0 {r1}
c1 p 0 {c1}
g2 VOUT 0 p 0 {gm2}
r2 VOUT 0 {r2}
c2 VOUT 0 {c2}
rin VSNS 0 {rin}

* TIAN PROBE
vprobe VSNS VOUT dc 0 ac 0
iprobe 0 VSNS dc 0 ac 0

.control
set filetype=ascii
alter vprobe acmag = 1
ac dec 20 10 1g
write loop_v.raw v(vsns) i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
write loop_i.raw v(vsns) i(vprobe)
.endc
.end
