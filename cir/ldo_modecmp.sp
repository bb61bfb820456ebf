* 1.5 to 2.0 V, 1.0 to 1.4 uA from VIN in FVF mode and 6.5 to 7.8 uA in two-stage mode, MODE at VOUT level (signoff sim of blk_modecmp at each corner, no mismatch)
* Trips at isns rising and falling: 3.56 and 2.10 uA at tt, 3.53 and 2.28 uA at slow_cold, 3.46 and 2.03 uA at fast_hot (ratio 1.55 to 1.71)
* en switches 8.4 to 8.7 ns after a 1 to 20 uA ramp in 100 ns crosses the rising trip, which misses the 8 ns goal
* With 30 mismatch samples a corner the rising trip spreads from 2.6 to 5.1 uA and the ratio falls to 1.33 at slow_cold, so the rows hysteresis and trip_rising fail
.subckt ldo_modecmp VIN GND VOUT isns nbias pbias FORCE_2ST FORCE_FVF en enb MODE

* SENSE INPUT
xmi1 isns isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five small units keep the isns pole near 1 ns with the 30 fF of the sense lines
xmi2 isns isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmi3 isns isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmi4 isns isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmi5 isns isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

* MIRROR, GAIN 3
xmo1 sink isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fifteen units against five, always on
xmo2 sink isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo3 sink isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo4 sink isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo5 sink isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo6 sink isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo7 sink isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo8 sink isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo9 sink isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo10 sink isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo11 sink isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo12 sink isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo13 sink isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo14 sink isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo15 sink isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

* MIRROR, GAIN 2 MORE IN FVF MODE
xmx1 sinkx isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ten more units make the gain 5 while the load rises, so det is pulled 5/3 as fast
xmx2 sinkx isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmx3 sinkx isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmx4 sinkx isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmx5 sinkx isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmx6 sinkx isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmx7 sinkx isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmx8 sinkx isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmx9 sinkx isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmx10 sinkx isns GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmxs sink enb sinkx GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens on enb, after the hysteresis switch, so the decision never steps back
xmc det VIN sink GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate at VIN hides the mirror drains from det; W/L 4 keeps sink above 0.7 V at 17 uA

* REFERENCE
xmr1 det pbias VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 1.8 uA each at tt; short units carry det's current with little drain area
xmr2 det pbias VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmr3 det pbias VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmr4 det pbias VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ four units against gain 3 set the falling trip

* HYSTERESIS
xmh1 hyst pbias VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ seven more units against gain 5 set the rising trip
xmh2 hyst pbias VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmh3 hyst pbias VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmh4 hyst pbias VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmh5 hyst pbias VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmh6 hyst pbias VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmh7 hyst pbias VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmhs det n1 hyst VIN sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch only, smallest for the least load on det and n1

* FORCE INPUTS
xmff isns FORCE_FVF GND GND sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ holds isns low at 200 uA from a 1.2 V gate, so the mirror is off
xmf2 det FORCE_2ST GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sinks well over the 20 uA reference of FVF mode from a 1.2 V gate at slow_cold

* FIRST INVERTER
xmp1 n1 det VIN VIN sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ small gate on det
xmn1 n1 det GND GND sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-down raises the threshold, so det falls less on a rising load

* OUTPUT DRIVERS
xmp2 enb n1 VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ enb carries 50 fF of switch gates, the en driver and the MODE driver
xmn2 enb n1 GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong fall, because enb turns stage 2 on
xmp3 en enb VIN VIN sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ en carries 50 fF of switch gates
xmn3 en enb GND GND sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half the PMOS width puts the threshold near mid-rail

* MODE AT VOUT LEVEL
xmp4 MODE enb VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ HV because enb swings to VIN; off with enb at VIN, since its gate is then above VOUT
xmn4 MODE enb GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 100 fF pin load

* WIRE LOADS
cw1 det GND 5f
cw2 sink GND 5f
cw3 sinkx GND 5f
cw4 hyst GND 5f
cw5 n1 GND 5f
.ends ldo_modecmp
