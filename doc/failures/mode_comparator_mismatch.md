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

## The falling trip at ss, 105 C and 1.5 V

`signoff run signoff/crossings.toml` with the comparator above read trip_falling_mismatch at 1.192 uA (ss_hot_low sample 5), 1 of 120 samples under 1.2 uA. The nominal falling trip there was 1.52 uA, against 1.81 to 1.97 uA at the other corners and crossings.

### Cause

The reference units (0.5 um by 0.5 um) copied pbias, whose diode in ldo_bias is made of 4 um by 2 um units. A scratch operating point of one unit with 0.75 V across it, on the bias block with its 2 uA, read 0.957 uA at tt, 0.835 uA at ss and -40 C, 1.041 uA at ff, 105 C and 2.0 V, and 0.748 uA at ss, 105 C and 1.5 V: a spread of 1.39 between the corners, from the short and narrow unit's own threshold and its short-channel gain over the long diode. Units of the same W/L at longer L spread less (1.20 at 0.7 um, 1.10 at 1 um, 1.04 at 2 um). The window between our own limits leaves little room for it: the rising trip's worst sample sits 41% above its nominal at slow_cold and the falling trip's 21 to 30% below, so the nominal trips may move by only about 10% between corners.

The decision delay bounds the remedy. A scratch AC run of det at tt read 22 fF near VIN and 40 fF near the first inverter's threshold, most of it the first inverter's Miller capacitance and the hysteresis switch; while det sits near VIN in FVF mode the reference units are in triode and their whole gate area loads det, so longer units slow the rising decision, which must fall from near VIN.

### Attempts

Each run by `signoff sim` of blk_modecmp at tt, slow_cold, fast_hot, ff_hot_low and ss_hot_low, without mismatch unless stated:

1. Reference and hysteresis units of 1.5 um by 1 um. The falling trip followed at ss_hot_low (1.77 uA, and 1.29 uA in the worst of 120 samples at the crossings), but slow_cold rose to 1.97 uA, the rising trip's worst sample read 4.13 uA, and the rising decision took 11.3 ns at ss_hot_low.
2. The mirror's cascode gate two gate-source drops above ground instead of at VIN, so that the mirror's output sits near isns at every supply. The falling trip at ss_hot_low moved only from 1.52 to 1.53 uA, while fast_hot rose to 2.10 uA, and the decision took 10.1 ns at ss_hot_low.
3. Six reference and three hysteresis units of 1.6 um by 0.8 um in two fingers. ss_hot_low read 1.53 uA and fast_hot 1.50 uA, and the decision took 10.5 ns at ss_hot_low.
4. Nine copies of the 4 um by 2 um bias unit behind a PMOS cascode with its own weak-diode bias, so that det sees one drain. The trips followed IBIAS (1.62 to 1.92 uA falling), but the rising decision took 12.5 to 13.8 ns: in FVF mode the references go into triode behind the cascode, and their large gate area must then be pulled down on the decision.

Smaller changes to the delay were tried too, with the old units: the hysteresis switch gated by en instead of n1 (10.1 ns at ss_hot_low, because the early opening of the switch is positive feedback), a first-inverter PMOS of 2 or 3 um (10.3 and 10.0 ns), and mirror units of 0.8 um by 0.8 um at gain 6 (10.5 ns).

### Fix

The reference and hysteresis units now copy a local diode of two identical 0.5 um by 0.5 um units, fed 1.85 uA by a long NMOS on nbias (3.7 um by 2 um). Each copy carries half the diode current, whatever its short-channel behaviour, and the feed follows IBIAS through the long nbias units. The pbias pin of the block is gone, since nothing else in it used pbias. The scratch operating point read the copy within 0.477 to 0.548 uA (fed 1 uA) over the same corners, a spread of 1.15 instead of 1.39. The feed adds about 1.9 uA to the comparator in both modes (3.1 uA in FVF mode at tt), and the diode's two units add their mismatch to both trips alike.

`signoff sim` of blk_modecmp with 30 samples at tt, slow_cold and fast_hot, and at the four crossings, at the commit that makes this change:

| Figure | Limit | Nominal, over the corners and crossings | Worst of 30 samples a corner |
|---|---|---|---|
| trip_up_ua | at most 4.0 uA | 2.67 to 2.80 | 3.75 (slow_cold and ss_bcs, sample 17) |
| trip_dn_ua | at least 1.2 uA | 1.75 to 1.87 | 1.27 (slow_cold and ss_bcs, sample 30) |
| hyst_ratio | at least 1.4 | 1.49 to 1.53 | 1.43 (slow_cold and ss_bcs, sample 17) |
| delay_up_ns | at most 10 ns at the crossings | 9.28 to 9.84 (ss_hot_low) | |

The rising decision is 0.4 to 0.6 ns slower at the sign-off corners than before (9.34 ns at tt), in part because the trips are a little lower at fast_hot; these runs do not separate the rest. At ss_hot_low it is 0.08 ns faster, where the trips are higher than before. The power-up peak of en reads 0.73 V at tt, 0.86 V at slow_cold and 0.56 V at fast_hot (0.56, 0.79 and 0.38 V before).

`signoff run signoff/crossings.toml` at 6d93ff6 meets every row, trip_falling_mismatch included (1.270 uA at ss_bcs sample 30), so that row left signoff/pending. The whole `signoff run signoff/ldo.toml` at 6d93ff6 meets every row but undershoot (267.2 mV at fast_hot) and model_undershoot, both pending: iq reads 78.7 uA at tt (76.8 uA before), the load's trip 0.214 mA at fast_hot, and the lowest two-stage margin 58.9 deg.
