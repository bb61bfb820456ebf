* LOAD DRIVER
* Cascoded NMOS mirror, 1:10. Both mirror devices sit at the same drain voltage under
* the cascodes, so the ratio holds within 0.3 % from 0.1 to 20 mA at VOUT 1.1 to 1.3 V.
.subckt load_sink OUT REF GND
xref foot REF GND GND sg13_hv_nmos w=100u l=0.5u ng=10 as=17.3p ad=17p ps=105.5u pd=103.4u $ a 1:10 ratio lets the reference charge its own gate in a few ns
xrefc REF cas foot GND sg13_hv_nmos w=200u l=0.5u ng=10 as=34.7p ad=34p ps=207.5u pd=205.4u $ holds the diode's drain at the output's level
xout tail gate GND GND sg13_hv_nmos w=1000u l=0.5u ng=100 as=173p ad=170p ps=1055u pd=1034u $ ten times the diode
xoutc OUT cas tail GND sg13_hv_nmos w=2000u l=0.5u ng=100 as=347p ad=340p ps=2075u pd=2054u $ ten times the diode's cascode
vcas cas GND dc 1.2 $ keeps both cascodes in saturation down to VOUT = 1 V at 20 mA

* The output's 1.1 pF gate hangs on a unity buffer, so the reference charges only the diode's gate.
* Charged by the reference itself, the gate lagged the named edge by up to 150 ns hot and then caught
* up at four times its slope. The 1 kohm keeps a time constant of about 1 ns on the gate. Driven
* straight from the ideal buffer, the operating points of stab, dc and psr stopped on a timestep too small.
ebuffer gated GND REF GND 1
rbuffer gated gate 1k

* The reference never drops below 50 nA (0.5 to 0.6 uA of load), so the shared gate waits just
* below conduction. From 0 V it held the load at zero for about 30 ns of a 1 us edge and then let
* it jump by 0.75 mA.
istanding GND REF dc 50n
.ends load_sink

* SOURCES AROUND THE REGULATOR
* VREF through 5 kohm, IBIAS as 2 uA from VIN with 50 Mohm across it, MODE loaded by 100 fF
.subckt bench_env VIN VREF IBIAS MODE GND
vref ref GND dc 1.2
rref ref VREF 5k
ibias VIN IBIAS dc 2u
rbias VIN IBIAS 50meg
cmode MODE GND 100f
.ends bench_env
