# Supply rejection below 20 dB with slow and typical transistors at 105 C

The specification asks for 20 dB of supply rejection at 100 kHz, 10 mA and 1.5 V in, at the worst corner. The sign-off corners never run slow or typical transistors hot at 1.5 V, and the crossings had no psr row. With both added to signoff/crossings.toml (ss_hot_wcs: ss, 105 C, 1.5 V, wcs; tt_hot_low: tt, 105 C, 1.5 V), `signoff sim signoff/crossings.toml psr` at 53b056d read 17.58 dB at ss_hot_wcs and 19.14 dB at tt_hot_low, and 18.52 dB at ss_hot_low.

## Cause

An AC decomposition of the psr deck at ss_hot_wcs, on the extracted blocks, at 100 kHz (scratch copies of the signoff deck):

| Change in the scratch copy | psr_100k_db |
|---|---|
| none | 17.58 |
| 10 nF from nbias to ground | 24.44 |
| 10 nF from pbias to VIN | 19.63 |
| 10 nF from vcasn to ground | 18.10 |
| 10 nF from vctrl to ground | 17.56 |

nbias carried 2.1% of VIN's ripple (1.5% in phase, 1.5% in quadrature). It was a copy of IBIAS through pbias and a PMOS mirror from VIN: pbias lags VIN at 100 kHz (its diode's gm against the capacitance on the node) and the PMOS copy adds its own output conductance. The 22 units of the fold sink turned that ripple into current in x, which the loop must cancel. The same copy also ran nbias about 4% above the pin's current, most at 2.0 V.

Without any bias ripple (the pbias capacitor, which also quiets nbias), the loop alone reads 19.63 dB: x must move about 1.13 times VIN's ripple to cancel what the pass devices' output conductance lets through, and the control units must drive that swing into C_M.

## Fix

The NMOS units of every block take their gate from the input diode itself (IBIAS, which the blocks call nbias). The PMOS copy and its diode (xmns, xmnd) left ldo_bias and became dummies in its layout, and the top level joins the blocks' nbias ports to IBIAS. The same decomposition then read 24.12 dB at ss_hot_wcs. pbias still lags VIN, and through the x load and the offset current that lag pushes the gates the right way.

`signoff sim` of psr with the change, blocks extracted, before the other changes below:

| Corner, 1.5 V | Before | After |
|---|---|---|
| ss_hot_wcs | 17.58 | 24.10 |
| tt_hot_low | 19.14 | 24.34 |
| ss_hot_low | 18.52 | 27.06 |
| ff_hot_low | 20.32 | 25.30 |
| ss_bcs | 21.28 | 29.04 |
| tt | 20.42 | 25.63 |
| slow_cold | 20.41 | 26.36 |
| fast_hot | 20.32 | 25.30 |

The whole regulator as drawn read 23.80 dB at ss_hot_wcs and 24.02 dB at tt_hot_low (scratch copy of signoff/ldo_top.toml with the two corners).

## What the fix moved

- The bleed and the fold sink now carry the pin's current, about 4% less than before at 2.0 V: the bleed block run reads 34.1 to 34.5 uA (35.96 uA before at fast_hot). The quiescent current at tt fell from 78.6 to 75.2 uA.
- The comparator's mismatch samples were drawn anew, because two devices left the netlist before it. trip_rising read 4.26 uA at slow_cold sample 4 (limit 4 uA; 3.94 uA before, with sigma 0.46 uA then and 0.49 uA now). The comparator's local diode now has four units instead of two, fed 3.63 nbias units, which takes sigma to 0.36 uA at slow_cold and put the worst samples at 3.62 uA rising and 1.32 uA falling in `signoff sim` of blk_modecmp at 99cae83 (the CI run at 81d6a6e, with other draws, reads 3.40 and 1.231 uA).
- The step's undershoot at ss_hot_wcs read 250.1 mV before the change and 249.9 mV after it (step_up on signoff/crossings.toml), and 251.2 and 251.4 mV on the whole regulator as drawn (step_up_fast with a 1 us edge): the specification's 250 mV was missed there before the change too. In the first 60 ns of the step, before the mode changes, x follows VOUT only through C_M and the zero resistor, and the mode changes when M_SUB's current reaches the rising trip. Scratch copies of the step at ss_hot_wcs read 245.3 mV with 4 kohm instead of 6 kohm in FVF mode, 248.4 mV with one more bleed unit and 247.6 mV with a 10% lower trip. The zero resistor is now 4 kohm in FVF mode, which took pm_0ma at fast_hot and 100 pF from 57.9 to 54.8 deg in a scratch copy of stab. With it and the comparator's 5% smaller feed, step_up read 244.1 mV at ss_hot_wcs on signoff/crossings.toml and step_up_fast 244.9 mV on the drawn top.
- The whole CI run at 2d89c8c then failed only function and function_tt (handover 60.2 mV at fast_hot and 47.6 mV at tt on signoff/ldo.toml, 59.8 mV on the drawn top; 31.4 mV before). As the load falls through the main path's exit, mg rises to VIN and xmoff, the 300 pbias units of I_off, leaves saturation. Its channel charge lifted pbias by 12 mV at fast_hot, so the x load fell and VOUT rose 27 mV before the falling trip. Before the change, nbias was a copy of pbias and the fold sink fell with it, which balanced the x load. Scratch copies of the drawn top's handover read 58.5 mV with the bias change alone, and 59.6 and 58.7 mV with the comparator's old feed or the old zero resistor. I_off now copies a local diode in ldo_stage2 (one pbias-sized unit fed by one nbias unit, 1 uA), which read 32.4 mV.
- xmoff's drain capacitance had been most of the capacitance to ground that made pbias lag VIN at 100 kHz. Without it, psr read 20.98 dB at ss_hot_wcs. The lag makes the x load push current into x as VIN rises, which is what C_M needs to carry x along with VIN. Scratch copies of the psr deck at ss_hot_wcs with a capacitor from pbias to ground read 31.4 dB with 0.8 pF, 28.4 dB with 1.6 pF and 15.8 dB with 3.2 pF. The current that the lag injects scales with C_P times the x load's gm over the pbias diode's, against the C_M current that it replaces, so it holds over the corners as a ratio of units and capacitors. ldo_bias now has 24 um by 24 um of MIM (about 0.87 pF) from pbias to GND. The stress bench with it read vout_peak_no_ibias 0.44 V and lv_stress 1.09 V, so the capacitor does not turn the PMOS units on during a VIN ramp with IBIAS missing.

- The capacitor broke one of stab's operating points on the drawn top level at tt: the transient fallback stopped on a timestep too small. The fallback now runs at 100 ns steps (note on stab's transient fallback).

## Result

The CI run at 81d6a6e (`.ci/run` in a fresh clone, every configuration SIGNOFF PASS, 40 min 24 s):

| Row | Limit | Before: the circuit of 53b056d (CI run at 15e98a1; signoff sim at 53b056d for the rows that CI did not run then) | Now |
|---|---|---|---|
| psr_hot, ss_hot_wcs | at least 20 dB | 17.58 | 36.03 |
| psr_hot, tt_hot_low | at least 20 dB | 19.14 | 37.65 |
| psr, worst sign-off corner at 1.5 V | at least 20 dB (25 stretch) | 20.32 | 35.95, stretch met |
| psr on the drawn top | at least 20 dB | 20.09 | 35.16 |
| undershoot_hot, ss_hot_wcs | at most 250 mV | 250.1 | 242.7 |
| undershoot, fast_hot | at most 250 mV | 233.9 | 232.7 (232.0 on the drawn top) |
| pm_0ma, lowest | at least 45 deg | 58.1 | 55.1 (54.7 on the drawn top) |
| pm_2st_min, lowest | at least 45 deg | 58.8 | 63.2 |
| function, fast_hot | at most 40 mV | 31.4 | 32.2 |
| iq, tt | at most 80 uA | 78.6 | 77.9 |
| trip_rising, worst of 30 samples | at most 4 uA | 3.944 | 3.399 |
| trip_falling, worst of 30 samples | at least 1.2 uA | 1.258 | 1.231 |
| decision_delay, ss_hot_low | at most 10 ns | 9.70 | 9.74 |
| main_entry, ff_wcs | at least 0.37 mA | 0.371 | 0.372 |

The falling trip's worst sample lies 2.6% above its limit; the samples are drawn anew whenever a device is added or removed ahead of the comparator, and the four-unit diode's lower sigma (0.36 against 0.49 uA at slow_cold in blk_modecmp) is what the row gained. The CI run took 40 min 24 s, against 33 min 58 s at 15e98a1.
