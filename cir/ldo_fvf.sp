* folded FVF control stage with replica bias, VIN 1.5 to 2.0 V
* I_C about 8 uA (14 uA in two-stage mode), fold 22 uA, x load 12 uA, replica 5.5 uA, replica amplifier 1.5 uA, two-stage sink copy 2 uA
* replica loop crossing near 20 kHz, gm_c / C_M near 1.1 MHz in FVF mode and 1.75 times that in two-stage mode
.subckt ldo_fvf VIN GND VOUT VSNS VREF x en enb nbias pbias vcasn vamp vctrl bgood

* CONTROL PAIR
xmc1a fold vctrl VSNS VSNS sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four units carry I_C = 10 uA at gm/I near 6, so x slews at I_C / C_M against a smaller C_M
xmc1b fold vctrl VSNS VSNS sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc1c fold vctrl VSNS VSNS sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc1d fold vctrl VSNS VSNS sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc2 foldr vctrl vrep vrep sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit at I_C / 4, same density

* FOLD
xmfa fold nbias GND GND sg13_hv_nmos w=44u l=2u ng=22 as=14.96p ad=14.96p ps=102.96u pd=102.96u $ 22 units, I_FA = 22 uA: what the fold needs beyond I_C goes to the bleed, where it speeds the step
xmfr foldr nbias sfr GND sg13_hv_nmos w=21.725u l=2u ng=11 as=7.3865p ad=7.3865p ps=50.93u pd=50.93u $ 5.5 units as two in series at the fold sink's length, for four times the area
xmfr2 sfr nbias GND GND sg13_hv_nmos w=21.725u l=2u ng=11 as=7.3865p ad=7.3865p ps=50.93u pd=50.93u $ 1.25% narrow, because a stack carries a little more than half of one device
xmf x vcasn fold GND sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u $ cascode, 1 um per uA of I_F keeps fold low, so x stays 0.2 V above it at 20 mA
xmfrc xr vcasn foldr GND sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ quarter copy

* X LOAD AND REPLICA SOURCE
xmxl x pbias VIN VIN sg13_hv_pmos w=48u l=2u ng=12 as=16.32p ad=16.32p ps=104.16u pd=104.16u $ 12 units, I_F = 12 uA, so I_C = I_FA - I_F
xmxr xr pbias sxr VIN sg13_hv_pmos w=23.85u l=2u ng=6 as=8.109p ad=8.109p ps=51.78u pd=51.78u $ 3 units as two in series at the x load's length, for four times the area
xmxr2 sxr pbias VIN VIN sg13_hv_pmos w=23.85u l=2u ng=6 as=8.109p ad=8.109p ps=51.78u pd=51.78u $ 0.6% narrow for the same reason

* REPLICA PASS
xmsr vrep xr VIN VIN sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u $ closes a quarter-scale FVF, so Mc2 carries exactly the fold difference as Mc1 does
xcr xr vrep cap_cmim w=20u l=20u $ 0.6 pF, so the replica FVF follows vctrl up to a few MHz
xmhr xr bgood VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the replica pass off until the bias is present, because without its loads vrep rose to 1.6 V and lifted Mc3's drain onto the LV sink's gate

* MILLER CAPACITOR
xcm x cmz cap_cmim w=69u l=69u $ about 7.1 pF, zeta near 0.6 at 100 pF and the 35 uA of zero load

* ZERO RESISTOR
* 4 kohm in FVF mode puts a zero near 5.6 MHz beside the output pole at light load. 6 kohm held 3 degrees
* more margin at zero load, but delayed x behind VOUT in the first 60 ns of a load step, before the
* mode changes, by 5 mV of undershoot at ss, 105 C and 1.5 V. In two-stage mode the switch leaves
* 2 kohm, because the pass devices' large gm would lift the loop above unity near 100 MHz.
xrz1 cmz cmy GND rppd w=1u l=7.7u $ 2 kohm in both modes
xcz cmz cmy cap_cmim w=36u l=36u $ 2 pF shorts xrz1 above 40 MHz, so the two-stage loop stays 10 dB below unity there
xrz2 cmy VOUT GND rppd w=1u l=7.7u $ 2 kohm more in FVF mode
xmrz cmy enb VOUT VIN sg13_hv_pmos w=40u l=0.4u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u $ shorts xrz2 in two-stage mode; its channel carries no DC

* TWO-STAGE UNITS
xmc1e1 fold vctrl s2 VSNS sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three more units raise gm_c by 1.75 at the same density, so vctrl stays put
xmc1e2 fold vctrl s2 VSNS sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drains stay on the fold in both modes: a drain switch let them float up to VSNS in FVF mode
xmc1e3 fold vctrl s2 VSNS sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ and dumped that charge into the fold at the mode change, lifting x
xmsw2c1 s2 s2off VSNS VSNS sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ source switch in four units, about 2 mV at the units' 7.5 uA, so the units carry about 1% less
xmsw2c2 s2 s2off VSNS VSNS sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate swings between 0 and VOUT, never to VIN
xmsw2c3 s2 s2off VSNS VSNS sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsw2c4 s2 s2off VSNS VSNS sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SWITCH DRIVER
* An inverter of en on VSNS drives the LV source switches, because enb at VIN put up to 1.8 V
* across them while VOUT was still low at power-up. It runs from VSNS, the switches' own source, so
* that their gate and source stay on the same side of the Tian probe: from VOUT the probe sat
* across their gate and source and opened a loop that missed it.
xmsdp s2off en VSNS VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ in the VIN well beside xmrz
xmsdn s2off en GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TWO-STAGE SINK
* The units need an extra sink of exactly I_FA - I_F, which no nbias copy gives over the corners.
* Mc3 copies Mc2, so it carries that difference over four, and the mirror below scales it by three for the three units.
xmc3 c3 vctrl vrep vrep sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Mc2's unit at Mc2's gate and source
xmc3c c3 vcasn n3 GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ xmf's density, so n3 sits at the fold's level
xmc3s n3 VIN n3s GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ quarter of the sink switch, for the same drop
xmc3d n3s c3 GND GND sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ low density keeps the sink saturated at the fold's 0.17 V
xmfa2 sink2 c3 GND GND sg13_lv_nmos w=12u l=4u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u $ three times the diode, so the sink is three quarters of I_FA - I_F
xcc3 c3 GND cap_cmim w=80u l=24u $ 2.9 pF holds the sink mirror's gate against xmfa2 leaving triode as sink2 joins the fold
xmsw2s fold en sink2 GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small drain switch, so little charge reaches the fold

* REPLICA AMPLIFIER
xma1 o1d VREF sa GND sg13_hv_nmos w=2u l=8u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ long and narrow, so a large Vgs keeps the pair's drains clear at VIN = 1.5 V
xma2 o1 vrep sb GND sg13_hv_nmos w=2u l=8u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xrsa sa tail GND rhigh w=1u l=35.685u b=7 $ 400 kohm from each source to one tail, so the tail's mismatch is common mode
xrsb sb tail GND rhigh w=1u l=35.685u b=7
xmta tail nbias GND GND sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half unit, 0.25 uA a side, so the resistors drop only 0.1 V
xmal1 o1d o1d VIN VIN sg13_hv_pmos w=40u l=8u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u $ wide for a low Vsg at 0.25 uA, long against mismatch and the drain-voltage offset
xmal2 o1 o1d VIN VIN sg13_hv_pmos w=40u l=8u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
xco1 o1 GND cap_cmim w=66u l=66u $ 6.4 pF to ground puts the crossing near 20 kHz, so the replica loop does not pass its own supply ripple to vctrl at 100 kHz
xmsu VIN VREF o1 GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ start-up: lifts o1 to VREF less a threshold at power-up, faster than the pair's 0.5 uA can, and is off once o1 settles
xmpo o1 bgood VREF VIN sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ presets o1 to VREF while the bias is missing, within 0.15 V of where it settles, because from xmsu's level the pair's 0.5 uA took 25 us to slew 6.4 pF there at slow_cold

* LEVEL SHIFT
xmsf VIN o1 vamp GND sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u $ wide follower drops o1 by a small Vgs, so o1 stays below VIN - 0.15 V at 1.5 V
xmsfb vamp nbias GND GND sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA
xcv vctrl GND cap_cmim w=73u l=73u $ 8 pF holds Mc1's gate against steps on VSNS and the units' switching

.ends ldo_fvf
