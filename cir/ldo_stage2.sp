* common-source second stage, on in two-stage mode only
* M_MAIN carries N (m I_M2 - I_off) with N = 10, m = 5, K = 8.3, I_off = 300 uA
* N m / K = 6. M_MAIN reaches 0.1 mA at an M_SUB current of 0.38 to 0.46 mA over the corners, above the rising trip
.subckt ldo_stage2 VIN GND x mg enb nbias bgood

* COPY OF M_SUB
xm2 d2x x VIN VIN sg13_hv_pmos w=72u l=0.4u ng=24 as=14.6p ad=13.7p ps=86u pd=81.1u $ K = 8.3 against M_SUB in its 3 um fingers, so M_SUB carries 3.2 mA of 20 mA and x keeps 0.2 V above the fold at slow_cold
xmsw2 d2 enb d2x VIN sg13_hv_pmos w=70u l=0.4u ng=7 as=13.7p ad=11.9p ps=82u pd=78u $ switch on the drain side, so M2's source never moves and its gate capacitance does not kick x

* NMOS MIRROR, GAIN 5
xmn1 d2 d2 GND GND sg13_hv_nmos w=20u l=0.45u ng=4 as=3.74p ad=3.4p ps=24.4u pd=22.7u $ short L for a fast mirror pole, wide so d2 leaves M2 saturated at 2 mA and slow_cold
xmnk d2 enb GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ empties the mirror at once when the mode falls, before I_off goes, so mg never dips
xmn2 mg d2 GND GND sg13_hv_nmos w=100u l=0.45u ng=20 as=17.5p ad=17p ps=110u pd=105u $ m = 5

* OFFSET CURRENT
* I_off copies a local diode, poff, rather than pbias. When the load falls through the main path's exit,
* mg rises to VIN and xmoff leaves saturation. On pbias its channel charge would move the x load too
* (12 mV on pbias and 27 mV on VOUT before the falling trip at fast_hot); on poff it moves I_off alone.
xmoff soff poff VIN VIN sg13_hv_pmos w=1200u l=2u ng=300 as=200p ad=198p ps=1242u pd=1224u $ 300 units of the local diode. M2 sees more drain voltage than M_SUB at 2.0 V, so the entry falls there, and 270 let M_MAIN join at the rising trip
xmod poff poff VIN VIN sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one pbias-sized unit as the diode, at xmoff's density
xmof poff nbias GND GND sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one nbias unit feeds it, 1 uA in both modes, so I_off is ready at the mode change
xmoffsw mg enb soff VIN sg13_hv_pmos w=20u l=0.4u ng=2 as=5.1p ad=3.4p ps=26.7u pd=21.7u $ enable switch

* IDLE KEEPER
xmkeep mg nbias GND GND sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u $ 1/20 of a unit, about 50 nA into Mpd, so M_MAIN idles near 0.5 uA

* POWER-UP HOLD
* Both pass gates stay at VIN until bgood rises, so VOUT can't follow a fast VIN ramp.
xmhx x bgood VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ charges x's 9 pF with a 1 us ramp; small drain on x
xmhm mg bgood VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ M_MAIN's gate is larger
.ends ldo_stage2
