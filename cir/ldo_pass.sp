* HV PMOS pass devices, L = 0.4 um, VIN 1.5 to 2.0 V
* M_SUB 5 mA and M_MAIN 36 mA at slow_cold, 1.5 V (gates at 0.35 V and 0.15 V)
* Fingers are 3 um in M_SUB's array and 6.25 um in M_MAIN's, so that each sense copy is a whole number of two-finger units.
.subckt ldo_pass VIN GND VOUT VMAIN x mg isns

* SUBSIDIARY PASS
xmsub VOUT x VIN VIN sg13_hv_pmos w=600u l=0.4u ng=200 as=114p ad=114p ps=676u pd=676u $ 0.78 mA per 100 um at slow_cold with x at 0.35 V, 2x over its 2.5 mA share

* MAIN PASS
* Its drain is a pin of its own, which the top level joins to VOUT, so that a bench can read its current.
xmmain VMAIN mg VIN VIN sg13_hv_pmos w=2500u l=0.4u ng=400 as=475p ad=475p ps=2652u pd=2652u $ 1.4 mA per 100 um at slow_cold with mg at 0.15 V, 2x over 18 mA
xmpd mg mg VIN VIN sg13_hv_pmos w=250u l=0.4u ng=40 as=47.5p ad=47.5p ps=265.2u pd=265.2u $ N = 10, so Mpd's gm keeps the mg pole above the two-stage crossing

* LOAD SENSE
xmss isns x VIN VIN sg13_hv_pmos w=6u l=0.4u ng=2 as=1.14p ad=1.14p ps=6.76u pd=6.76u $ Ks = 100 against M_SUB
xmsm isns mg VIN VIN sg13_hv_pmos w=25u l=0.4u ng=4 as=4.75p ad=4.75p ps=26.52u pd=26.52u $ Ks = 100 against M_MAIN

.ends ldo_pass
