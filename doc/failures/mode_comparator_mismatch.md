# The mode comparator's trips spread over mismatch

The comparator mirrors isns into det through NMOS units and compares it there with PMOS reference units on pbias. A switch adds hysteresis units to det while the mode is FVF, so the rising trip is higher than the falling one. After the units were made small for speed (see the note on the comparator's latency), the whole signoff run read trip_rising at 5.08 uA (slow_cold sample 12), with 14 of 90 samples above 4 uA, and hysteresis_mismatch at 1.334 (slow_cold sample 23), with 2 of 90 samples below 1.4.

## Cause

We scaled the kit's mismatch coefficients (sigma of VT 7 mV um for HV NMOS, 4.5 mV um for HV PMOS) by each device's gm/Id at the rising trip, read from an operating point at tt:

| Group | Unit | Sigma of VT | gm/Id | Current sigma |
|---|---|---|---|---|
| NMOS mirror unit | 1 um by 0.5 um | 9.9 mV | 19.4 /V | 19% a unit, 9.4% on gain 5 (5 units in, 25 out) |
| PMOS reference unit | 1 um by 0.5 um | 6.4 mV | 8.0 /V | 5.1% a unit, 1.5% on eleven units |
| ldo_bias, IBIAS mirror and pbias diode | 4 um by 2 um, 8 um by 2 um | 2.5 mV, 1.1 mV | 11.1 /V, 9.3 /V | 4.0% on pbias, common to both trips |

The mirror units run in weak inversion at 0.7 uA each, so they dominate. The hysteresis ratio had two parts of its own: the gain step from 5 to 3 (ten switched mirror units against fifteen, 3.1%) and the four reference units against the seven hysteresis units (2.0%). A scratch run of 20 samples at slow_cold, where gm/Id is higher, read 13.3% on the rising trip, 16.1% on the falling trip and 6.2% on the ratio.

Larger mirror units do not fit the delay. With the 30 fF of the sense lines, a scratch run of the mirror alone on the 1 to 20 uA ramp lagged 2.0 ns at 1 um by 0.5 um, 3.0 ns at 1 um by 1 um and 7.3 ns at 1 um by 2 um. Since the old units already sit near the best gm/Id for their area, each halving of the mirror's sigma costs about twice its lag, and the decision delay at ss_hot_low was already 9.8 ns against its 10 ns row.

## Fix

- The mirror keeps gain 5 in both modes (5 units in, 25 out), and the hysteresis comes from the PMOS units alone. The ratio then no longer depends on NMOS matching, and its sigma over 30 samples at slow_cold is 2.2% instead of about 6%.
- The reference and hysteresis units are 0.5 um by 0.5 um (about 0.9 uA each at tt), ten for the falling trip and five more for the rising trip. Half-width units put less drain capacitance on det, which buys back the delay of the other changes.
- The mirror units are 1 um by 0.6 um, 20% more area than before.
- The nominal trips are lower, near 2.75 uA rising and 1.8 uA falling, so that the spread of both trips fits between 1.2 and 4 uA with a ratio near 1.5.
- The first inverter has a 4 um PMOS and a 0.6 um long NMOS, and the enb pull-down and en pull-up are twice as wide, which took about 0.6 ns off the decision.

Two-stage mode now runs the ten reference units against gain 5, so the comparator draws 8.8 to 11.2 uA there instead of 6.5 to 7.8 uA. FVF mode is unchanged at 1.0 to 1.3 uA, and the power-up peak of en (0.79 V at slow_cold) and the force levels are as before.

## Attempts

- A PMOS cascode from det to the mirror, with its gate a diode drop below VIN, so that the decision node sits near VIN less 0.3 V. det and the decision node still had to fall together until the cascode saturated, and where the cascode held det high enough the references left saturation and both trips fell. The decision took 9.0 to 11 ns.
- The same cascode with a quarter of the mirror on the decision node and the rest on det, 10.8 ns.
- Mirror units of 1 um by 1 um, with four units in and 16 out, 9.9 ns at tt and 12% on the rising trip at slow_cold.
- Mirror units of 1 um by 0.75 um, 13.4% on the rising trip, but 10.2 ns at ss_hot_low.
- Reference units of 0.5 um by 0.4 um were 0.3 ns faster still, but their trips moved by 25% between slow_cold and fast_hot.

## Result

`signoff sim` of blk_modecmp with 30 samples at tt, slow_cold and fast_hot, and `signoff sim` of signoff/crossings.toml at its four corners, read:

| Figure | Limit | tt | slow_cold | fast_hot | Crossings |
|---|---|---|---|---|---|
| trip_up_ua, worst sample | at most 4.0 uA | 3.63 (sample 12) | 3.86 (sample 12) | 3.49 (sample 12) | |
| trip_dn_ua, worst sample | at least 1.2 uA | 1.36 (sample 5) | 1.28 (sample 5) | 1.44 (sample 5) | |
| hyst_ratio, worst sample | at least 1.4 | 1.47 (sample 12) | 1.44 (sample 12) | 1.49 (sample 12) | |
| hyst_ratio, nominal | at least 1.4 | 1.523 | 1.504 | 1.528 | 1.504 to 1.528 |
| delay_up_ns, nominal | at most 10 ns at the crossings | 8.79 | 8.87 | 9.09 | 8.69 (ff_hot_low), 9.92 (ss_hot_low), 8.87 (ss_bcs), 9.09 (ff_wcs) |

Every row is met, but the margins are small. Sample 12 sits 3.5% under the rising limit at slow_cold and sample 5 6% over the falling one, and the decision at ss_hot_low takes 0.1 ns longer than before, 0.08 ns inside its row. The rising decision is 0.2 to 0.45 ns slower at the sign-off corners than with the old units. The rising trip is about 0.8 uA lower, though, so a load ramp of 0.2 uA/ns in isns reaches it about 4 ns sooner, and the step's decision comes earlier overall.

In the regulator, the new comparator first made the trip sweeps of stab and step_up stop at tt and the handover stop at fast_hot, each at a trip. A gmin of 1e-14 S beside the 1 Tohm shunt let all of them pass (see the note on the solver at the trips). The whole `signoff run signoff/ldo.toml` at 5464f18 then reads the load's trip at 0.225 mA at fast_hot (step_up's trip_ma), the step's undershoot at 267.5 mV at fast_hot (269.4 mV before), 41.9 ns from the load crossing the trip to MODE, and 59.4 deg as the lowest two-stage margin (61.0 deg before), with every other row met.
