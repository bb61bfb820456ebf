* two levels below the deck's top cell
.subckt core VIN GND OUT BIAS
X1 n1 BIAS VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw1 n1 GND 1f
xinner n1 OUT GND inner
.ends core

.subckt inner A B GND
X7 B A tail GND sg13_lv_nmos w=1u l=0.13u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
X8 A B GND GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ thick oxide, never counted
X9 GND GND GND GND sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
rtail tail GND 10k
.ends inner
