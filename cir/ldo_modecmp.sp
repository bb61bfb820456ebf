* 1.5 to 2.0 V, 4.5 to 5.1 uA from VIN in FVF mode and 12.5 to 14.0 uA in two-stage mode, MODE at VOUT level
* Trips at isns rising and falling: 2.60 and 1.71 uA at tt, 2.79 and 1.86 uA at slow_cold, 2.52 and 1.65 uA at fast_hot (ratio 1.50 to 1.53)
* en switches 8.8 to 9.3 ns after a 1 to 20 uA ramp in 100 ns crosses the rising trip at the sign-off corners, and 9.74 ns at ss_hot_low
* With 30 mismatch samples at each sign-off corner the rising trip stays within 1.88 to 3.40 uA, the falling trip within 1.23 to 2.33 uA and the ratio within 1.457 to 1.601
* (all from blk_modecmp at the sign-off corners in the CI run at 81d6a6e, extracted)
.subckt ldo_modecmp VIN GND VOUT isns nbias bgood FORCE_2ST FORCE_FVF en enb MODE

* SENSE INPUT
xmi1 isns isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five units of 0.6 um2 hold the isns pole near 1.3 ns with the 30 fF of the sense lines
xmi2 isns isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmi3 isns isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmi4 isns isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmi5 isns isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

* MIRROR, GAIN 5
xmo1 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 units, gain 5 in both modes, so the hysteresis ratio is set by PMOS units alone
xmo2 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo3 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo4 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo5 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo6 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo7 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo8 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo9 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo10 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo11 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo12 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo13 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo14 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo15 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo16 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo17 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo18 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo19 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo20 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo21 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo22 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo23 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo24 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmo25 sink isns GND GND sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmc det VIN sink GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate at VIN hides the mirror drains from det; W/L 4 keeps sink above 0.7 V at 17 uA

* REFERENCE
xmln lb nbias GND GND sg13_hv_nmos w=7.26u l=2u ng=1 as=2.47p ad=2.47p ps=15.2u pd=15.2u $ 3.63 nbias units, 3.63 uA: sets both trips, long so that it follows IBIAS; 5% under 3.84 units, which put one mismatch draw's worst samples about as far inside 4 uA as above 1.2 uA (the draws change whenever a device ahead of the comparator does)
xmld1 lb lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ local diode of four reference units: the copies match it at every corner, where short units on the long pbias diode moved 22% at ss, 105 C; four rather than two take 1.4 times less mismatch into both trips
xmld2 lb lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmld3 lb lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmld4 lb lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmr1 det lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 0.87 uA each, a quarter of the diode current; ten set the falling trip against gain 5; small gates load det little in triode
xmr2 det lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmr3 det lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmr4 det lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmr5 det lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmr6 det lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmr7 det lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmr8 det lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmr9 det lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmr10 det lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit

* HYSTERESIS
xmh1 hyst lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ five more set the rising trip; half-width units keep det's drain capacitance low
xmh2 hyst lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmh3 hyst lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmh4 hyst lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmh5 hyst lb VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmhs det n1 hyst VIN sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch only, smallest for the least load on det and n1

* FORCE INPUTS
xmff isns FORCE_FVF GND GND sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ holds isns low at 200 uA from a 1.2 V gate, so the mirror is off
xmf2 det FORCE_2ST GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sinks well over the 13 uA reference of FVF mode from a 1.2 V gate at slow_cold

* POWER-UP HOLD
xmhd det bgood VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ det at VIN, so FVF mode, until the bias is present; without bias the reference units can't lift det

* FIRST INVERTER
xmp1 n1 det VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, so n1 starts to rise soon after det leaves VIN less one threshold
xmn1 n1 det GND GND sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT DRIVERS
xmp2 enb n1 VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ enb carries 50 fF of switch gates, the en driver and the MODE driver
xmn2 enb n1 GND GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong fall, because enb turns stage 2 on
xmp3 en enb VIN VIN sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ strong rise on en, which carries 50 fF of switch gates
xmn3 en enb GND GND sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* MODE AT VOUT LEVEL
xmp4 MODE enb VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ HV because enb swings to VIN; off with enb at VIN, since its gate is then above VOUT
xmn4 MODE enb GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 100 fF pin load

.ends ldo_modecmp
