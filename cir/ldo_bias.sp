* 2 uA in at IBIAS, 3.5 uA from VIN (the pbias diode, the cascode gate and the bias-good sense), 33 uA bleed on VOUT
* IBIAS and pbias are the gates of 1 uA units (HV NMOS w=2u l=2u, HV PMOS w=4u l=2u). The NMOS units of
* every block take IBIAS itself as their gate (the other blocks name it nbias), so that no copy
* referred to VIN lies between the pin and them: one through pbias and a PMOS mirror would carry about
* 2% of VIN's ripple at 100 kHz into the fold sink and cost 4 to 7 dB of supply rejection.
.subckt ldo_bias VIN GND IBIAS VOUT pbias vcasn bgood

* INPUT DIODE
xmin IBIAS IBIAS GND GND sg13_hv_nmos w=4u l=2u ng=2 as=1.02p ad=0.68p ps=6.04u pd=4.68u $ two units take the 2 uA input; no supply-referenced copy lies between the pin and the NMOS gates

* PMOS GATE
xmps pbias IBIAS GND GND sg13_hv_nmos w=4u l=2u ng=2 as=1.02p ad=0.68p ps=6.04u pd=4.68u $ two units, 2 uA
xmpd pbias pbias VIN VIN sg13_hv_pmos w=8u l=2u ng=2 as=2.04p ad=1.36p ps=10.04u pd=8.68u $ two PMOS units as the diode
xcpb pbias GND cap_cmim w=24u l=24u $ about 0.87 pF: pbias lags VIN at 100 kHz (the diode's gm against it), so the x load drives C_M's share of VIN's ripple into x. It scales with C_M times the diode's gm over the x load's, a ratio of units that holds over the corners; 3.2 pF overdid it

* CASCODE GATE
xmcs vcasn pbias VIN VIN sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit, 1 uA
xmca vcasn vcasn scas GND sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit copy of the sink
xmcb scas vcasn GND GND sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long triode foot lifts vcasn about 0.15 V above a diode

* BLEED
xmbl VOUT IBIAS GND GND sg13_hv_nmos w=66u l=2u ng=33 as=11.62p ad=11.22p ps=76.56u pd=71.28u $ 33 units, so M_SUB carries 43 uA at zero load and reaches the rising trip sooner on a step

* BIAS GOOD
* bgood holds both pass gates at VIN and the comparator in FVF mode while it is low. bgsense starts
* low and stays low until half a pbias unit outpulls the long pull-down (0.09 to 0.26 uA over the
* corners), so that neither a fast VIN ramp nor a missing IBIAS lets the regulator charge VOUT toward
* VIN. Two inverters square it up, so every hold is either fully on or off.
xmgu bgsense pbias VIN VIN sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half unit, 0.5 uA once the bias is present
xmgd bgsense VIN GND GND sg13_hv_nmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ always on and weak; pbias follows VIN during a ramp, so the half unit stays off until IBIAS has charged it
xcbg bgsense GND cap_cmim w=11.5u l=11.5u $ 0.2 pF against the PMOS gates over VIN's wells, so a VIN ramp lifts bgsense by less than 10%
xmgp1 bgoodb bgsense VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ follows VIN from power-up, so bgood starts low
xmgn1 bgoodb bgsense GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgp2 bgood bgoodb VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgn2 bgood bgoodb GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ldo_bias
