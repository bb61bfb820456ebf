* 1.5 to 2.0 V, 0.6 to 0.8 uA from VIN in FVF mode and 6.4 to 6.6 uA in two-stage mode
* Trips at isns rising and falling: 3.47 and 2.07 uA at tt, 4.06 and 2.45 uA at slow_cold, 3.14 and 1.86 uA at fast_hot (ratio 1.66 to 1.69)
* en switches 12.9 to 13.5 ns after a 1 to 20 uA ramp in 100 ns crosses the rising trip, which misses the 10 ns goal
.subckt ldo_modecmp VIN GND isns nbias pbias FORCE_2ST FORCE_FVF en enb MODE

* SENSE INPUT
xmi1 isns isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ five units hold isns near 0.6 V at the trips and about 1 V at 200 uA
xmi2 isns isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xmi3 isns isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xmi4 isns isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xmi5 isns isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit

* MIRROR, GAIN 3
xmo1 sink isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fifteen units against five: gain 3, so the current at det rises three times as fast as isns
xmo2 sink isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xmo3 sink isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xmo4 sink isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xmo5 sink isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xmo6 sink isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xmo7 sink isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xmo8 sink isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xmo9 sink isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xmo10 sink isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xmo11 sink isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xmo12 sink isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xmo13 sink isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xmo14 sink isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xmo15 sink isns GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
xmc det VIN sink GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate at VIN hides the mirror drains from det and weakens the pull-down while VIN is low

* REFERENCE
xmr1 det pbias VIN VIN sg13_hv_pmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ 1.2 to 1.3 uA each off pbias at every corner; a quarter of the bias unit's area keeps det light
xmr2 det pbias VIN VIN sg13_hv_pmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ unit
xmr3 det pbias VIN VIN sg13_hv_pmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ unit
xmr4 det pbias VIN VIN sg13_hv_pmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ five units set the falling trip near 0.2 mA of load
xmr5 det pbias VIN VIN sg13_hv_pmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ unit

* HYSTERESIS
xmh1 hyst pbias VIN VIN sg13_hv_pmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ three more units raise the reference by 60% in FVF mode
xmh2 hyst pbias VIN VIN sg13_hv_pmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ unit
xmh3 hyst pbias VIN VIN sg13_hv_pmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ unit
xmhs det n1 hyst VIN sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch only, smallest for the least load on det and n1

* FORCE INPUTS
xmff isns FORCE_FVF GND GND sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ holds isns near 0.1 V at 200 uA from a 1.2 V gate, so the mirror is off
xmf2 det FORCE_2ST GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sinks far more than the 7.5 uA reference from a 1.2 V gate at slow_cold

* FIRST INVERTER
xmp1 n1 det VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate on det
xmn1 n1 det GND GND sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-down raises the threshold, so det falls less on a rising load

* OUTPUT DRIVERS
xmp2 enb n1 VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ enb carries 50 fF of switch gates and the MODE driver
xmn2 enb n1 GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the PMOS width puts the threshold near mid-rail
xmp3 en enb VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ en carries 50 fF of switch gates
xmn3 en enb GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the PMOS width puts the threshold near mid-rail
xmp4 MODE enb VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the en driver for the 100 fF pin load
xmn4 MODE enb GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the PMOS width puts the threshold near mid-rail

* WIRE LOADS
cw1 det GND 5f
cw2 sink GND 5f
cw3 hyst GND 5f
cw4 n1 GND 5f
.ends ldo_modecmp
