* HV PMOS pass devices, L = 0.4 um, VIN 1.5 to 2.0 V
* M_SUB 5 mA and M_MAIN 36 mA at slow_cold, 1.5 V (gates at 0.35 V and 0.15 V)
.subckt ldo_pass VIN GND VOUT VMAIN x mg isns

* SUBSIDIARY PASS
xmsub VOUT x VIN VIN sg13_hv_pmos w=600u l=0.4u ng=60 as=108p ad=102p ps=1226u pd=1206u $ 0.75 mA per 100 um at slow_cold with x at 0.35 V, 2x over its 2.5 mA share

* MAIN PASS
* Its drain is a pin of its own, which the top level joins to VOUT, so that a bench can read its current.
xmmain VMAIN mg VIN VIN sg13_hv_pmos w=2500u l=0.4u ng=250 as=430p ad=425p ps=5090u pd=5020u $ 1.4 mA per 100 um at slow_cold with mg at 0.15 V, 2x over 18 mA
xmpd mg mg VIN VIN sg13_hv_pmos w=250u l=0.4u ng=25 as=44.2p ad=42.5p ps=276u pd=270u $ N = 10, so Mpd's gm keeps the mg pole above the two-stage crossing

* LOAD SENSE
xmss isns x VIN VIN sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ Ks = 100 against M_SUB
xmsm isns mg VIN VIN sg13_hv_pmos w=25u l=0.4u ng=3 as=5.4p ad=4.3p ps=37u pd=33u $ Ks = 100 against M_MAIN

.ends ldo_pass
