# Crossings of the specification's ranges

The three sign-off corners hold process, supply, temperature and passives together (slow with wcs passives at 1.5 V and -40 C, fast with bcs passives at 2.0 V and 105 C). The specification's ranges also allow them to cross, so we ran every block's short bench once at four more corners, and the regulator's dc and handover benches at the same corners. Every run is on the schematic, without mismatch unless a section names samples, and with I_off at 300 uA unless a line says otherwise.

## Corners

| Corner | Process | Temperature | Supply | res, cap |
|---|---|---|---|---|
| slow_cold (sign-off) | ss | -40 C | 1.5 V | wcs |
| ff_hot_low | ff | 105 C | 1.5 V | bcs |
| ss_hot_low | ss | 105 C | 1.5 V | bcs |
| ss_bcs | ss | -40 C | 1.5 V | bcs |
| ff_wcs | ff | 105 C | 2.0 V | wcs |
| ss_hot_wcs | ss | 105 C | 1.5 V | wcs |
| tt_hot_low | tt | 105 C | 1.5 V | typical |

The passives corners were placed as follows:
- ss_bcs takes the lowest supply, where slow transistors have the least headroom, and -40 C, where the stacked thresholds of the bias, the fold cascode and the replica amplifier are highest. The same transistors and passives at 105 C are already ss_hot_low.
- ff_wcs takes 2.0 V and 105 C, where fast transistors leak most and where M2 sees the most drain voltage against M_SUB, which lowers the entry of the main path. Its block figures equal fast_hot's, because the block benches see the kit's passives only through the replica amplifier's rhigh resistors.

slow_cold is in signoff/ldo.toml, and its whole run was already made there. The block benches were run again at the three sign-off corners for comparison (`signoff sim signoff/ldo.toml blk_bias blk_fvf blk_stage2 blk_modecmp blk_pass --corner tt,slow_cold,fast_hot --samples 0`).

## Block benches

Command: `signoff sim signoff/crossings.toml blk_bias blk_fvf blk_stage2 blk_modecmp blk_pass --corner ff_hot_low,ss_hot_low,ss_bcs,ff_wcs`. The stage 2 figures are from `signoff run signoff/crossings.toml`, made after the change of I_off.

| Figure | tt | slow_cold | ff_hot_low | ss_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| blk_bias.sink_unit_ua | 0.986 | 0.930 | 0.991 | 0.971 | 0.930 | 1.023 |
| blk_bias.bleed_ua | 26.5 | 25.3 | 26.4 | 25.8 | 25.3 | 27.2 |
| blk_fvf.vout_0ma_v | 1.1975 | 1.1921 | 1.1993 | 1.1960 | 1.1924 | 1.2015 |
| blk_fvf.x_2ma_v | 0.921 | 0.502 | 0.741 | 0.593 | 0.502 | 1.253 |
| blk_fvf.fvf_reg_mv_per_ma | 1.17 | 1.15 | 1.69 | 2.28 | 1.16 | 1.53 |
| blk_stage2.entry_sub_ma | 0.416 | 0.461 | 0.382 | 0.399 | 0.461 | 0.378 |
| blk_stage2.gain_at_2ma | 4.53 | 3.87 | 4.45 | 4.08 | 3.87 | 4.99 |
| blk_modecmp.trip_up_ua | 3.56 | 3.53 | 3.41 | 2.86 | 3.53 | 3.46 |
| blk_modecmp.trip_dn_ua | 2.10 | 2.28 | 2.26 | 1.93 | 2.28 | 2.03 |
| blk_modecmp.hyst_ratio | 1.697 | 1.548 | 1.509 | 1.485 | 1.548 | 1.708 |
| blk_modecmp.delay_up_ns | 8.41 | 8.67 | 8.63 | 9.82 | 8.67 | 8.65 |
| blk_pass.sub_ma | 16.0 | 4.48 | 8.04 | 5.18 | 4.48 | 27.1 |
| blk_pass.main_ma | 94.2 | 35.5 | 48.3 | 34.0 | 35.5 | 144.6 |

Every block works at every crossing. The weak points are:
- ss_hot_low has the lowest hysteresis ratio (1.485), the slowest rising decision (9.8 ns against the 10 ns budget) and the weakest M_MAIN (34.0 mA at mg = 0.15 V).
- The ratio falls at 1.5 V because the hysteresis switch (0.5 um by 0.4 um) cannot carry the seven units' current, so the hysteresis node rises to about 1.35 V and the units lose about 15% of their current. A scratch operating point of the reference side shows it. We tried a wider switch. With 1.5 um the ratio is 1.70 to 1.74 at tt, slow_cold, ss_hot_low and ff_hot_low, but the rising decision takes about 1 ns longer and the rising trip at slow_cold rises from 3.53 to 3.87 uA, which worsens the undershoot and the trip_rising row. The switch was therefore left as it is, and the nominal ratio holds its row.
- ss_bcs has the lowest stage 2 gain (3.87), which sets the x headroom below.
- Before the change of I_off, the main path reached 0.1 mA at only 0.336 mA of M_SUB at ff_wcs and fast_hot, which is where the rising trip sits.

The stage 2 bench used to sweep x from 1.3 V, which at 2.0 V already has M_SUB conducting, so it found no entry at fast_hot and ff_wcs. It now starts 0.2 V below VIN, and its figures at 1.5 V and 1.8 V are unchanged (entry_sub_ma 0.37039 at tt before and after).

## Regulator at the crossings

Command: `signoff sim benches/regulator_crossings.toml dc handover --corner ss_hot_low,ff_hot_low,ss_bcs,ff_wcs`. That configuration adds the two regulator benches to signoff/crossings.toml and is kept out of signoff/ because the handover is too long for CI.

| Corner | x_headroom_v | load_reg_mv_per_ma | vout_min_v | vout_max_v | vout_dev_mv | switches |
|---|---|---|---|---|---|---|
| ss_hot_low | 0.219 | 0.149 | 1.1930 | 1.1969 | 44.5 | 2 |
| ff_hot_low | 0.395 | 0.043 | 1.1980 | 1.2004 | 40.6 | 2 |
| ss_bcs | 0.205 | 0.034 | 1.1917 | 1.1935 | 30.2 | 2 |
| ff_wcs | 0.934 | 0.022 | 1.2003 | 1.2026 | 37.8 | 2 |

The limits are at least 0.2 V of x headroom at 20 mA, at most 0.5 mV/mA, VOUT within 40 mV of 1.2 V, at most 40 mV of deviation over the ramp and exactly two mode changes. The x headroom that failed at ss_hot_low in the design review of the first circuit is now met there (0.219 V, 0.223 V before the change of I_off). The handover still misses at ss_hot_low and ff_hot_low.

Before the change of I_off the same runs read 40.8 mV at ff_wcs, with the peak after the rising trip, and the run at ss_bcs stopped on a timestep too small near VREF at 219.2 us, at the falling trip. With I_off at 300 uA it completes.

## What was mended

- Stage 2's offset current is 300 pbias units (was 270), so that M_MAIN joins above the rising trip at 2.0 V as well. See the failure note on the main path's entry. At the sign-off corners this moved the following (`signoff sim signoff/ldo.toml stab step_up handover blk_stage2 --corner tt,slow_cold,fast_hot --samples 0`):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| handover.vout_dev_mv, before | 33.6 | 31.3 | 44.1 |
| handover.vout_dev_mv, after | 31.2 | 31.1 | 40.1 |
| step_up.undershoot_mv, before | 231.5 | 206.0 | 254.6 |
| step_up.undershoot_mv, after | 228.7 | 201.6 | 250.8 |
| lowest stab margin at 100 pF, after (deg) | 61.3 | 67.3 | 55.0 |

Every stab row holds at every corner after the change. The figures before it are those in signoff/pending.

## Rows kept

signoff/crossings.toml keeps five block rows at the four crossing corners: the main path's entry (at least 0.37 mA), stage 2's gain at 2 mA (at least 3.8, for the x headroom), M_MAIN's drive (at least 30 mA), the hysteresis ratio (at least 1.4) and the rising decision (at most 10 ns). Since the comparator's rework it also keeps the comparator's three mismatch rows of signoff/ldo.toml over 30 samples at each crossing. Its whole run takes about two minutes.

## Handover after the mends

Two changes after the table above closed the handover at the crossings. The load driver's output gate now hangs on a buffer, so the load follows the ramp from its start instead of lagging about 150 ns and catching up at four times the slope, and 2.9 pF on the gate of the two-stage sink mirror (c3) stops the kick at the rising trip. Command: `signoff sim benches/regulator_crossings.toml handover --corner ss_hot_low,ff_hot_low` (schematic, with the capacitor on c3).

| Corner | vout_dev_mv | switches |
|---|---|---|
| ss_hot_low | 38.8 | 2 |
| ff_hot_low | 34.8 | 2 |

The dc bench, the step benches and stab were not run again at the crossings after these changes.

## After the comparator's rework

The mode comparator was reworked for its mismatch (see the failure note on the comparator's trip spread), and the solver runs with a 1 Tohm shunt and a gmin of 1e-14 S (see the note on the solver at the trips). `signoff run signoff/crossings.toml` at the crossings, the comparator on the schematic:

| Figure | ff_hot_low | ss_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| blk_modecmp.trip_up_ua | 2.96 | 2.29 | 2.74 | 2.79 |
| blk_modecmp.trip_dn_ua | 1.97 | 1.52 | 1.82 | 1.83 |
| blk_modecmp.hyst_ratio | 1.504 | 1.507 | 1.504 | 1.528 |
| blk_modecmp.delay_up_ns | 8.69 | 9.92 | 8.97 | 9.09 |
| blk_stage2.entry_sub_ma, lowest | | | | 0.380 |
| blk_stage2.gain_at_2ma, lowest | | | 3.84 | |
| blk_pass.main_ma, lowest | | 34.4 | | |

Over 30 samples at each crossing the rising trip stayed at or below 3.86 uA (ss_bcs sample 12) and the ratio at or above 1.440 (ss_bcs sample 12). The falling trip read 1.192 uA in ss_hot_low sample 5, 1 of 120 samples under our own limit of 1.2 uA, because the reference units carried least at ss, 105 C and 1.5 V. The next section gives the fix.

`signoff sim benches/regulator_crossings.toml handover dc --corner ff_hot_low,ss_hot_low,ss_bcs,ff_wcs`, every block on the schematic, with the dc bench then holding two-stage mode down to 0.1 mA (now 0.05 mA):

| Corner | handover.vout_dev_mv | switches | dc.vout_min_v | dc.vout_max_v | dc.load_reg_mv_per_ma | dc.x_headroom_v |
|---|---|---|---|---|---|---|
| ff_hot_low | 34.8 | 2 | 1.1984 | 1.2013 | 0.070 | 0.408 |
| ss_hot_low | 38.9 | 2 | 1.1937 | 1.1978 | 0.169 | 0.232 |
| ss_bcs | 25.2 | 2 | 1.1928 | 1.1947 | 0.084 | 0.215 |
| ff_wcs | 32.2 | 2 | 1.2009 | 1.2037 | 0.050 | 0.945 |

The step benches and stab were not run at the crossings.

## With the comparator's own reference diode

The reference and hysteresis units of ldo_modecmp now copy a local diode of the same units fed from nbias (see the failure note on the comparator's mismatch, section on the falling trip at ss, 105 C and 1.5 V). `signoff run signoff/crossings.toml` at 6d93ff6, the comparator on the schematic, read every row met:

| Figure | ff_hot_low | ss_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| blk_modecmp.trip_up_ua | 2.752 | 2.798 | 2.797 | 2.668 |
| blk_modecmp.trip_dn_ua | 1.825 | 1.875 | 1.861 | 1.745 |
| blk_modecmp.hyst_ratio | 1.508 | 1.492 | 1.503 | 1.529 |
| blk_modecmp.delay_up_ns | 9.28 | 9.84 | 9.34 | 9.72 |
| blk_stage2.entry_sub_ma | 0.385 | 0.401 | 0.463 | 0.380 |
| blk_stage2.gain_at_2ma | 4.41 | 4.05 | 3.84 | 4.95 |
| blk_pass.main_ma | 49.0 | 34.4 | 36.0 | 146.5 |

The nominal trips come from `signoff sim` of blk_modecmp at the four crossings at the same commit. Over 30 samples at each crossing the rising trip stays at or below 3.754 uA (ss_bcs sample 17), the falling trip at or above 1.270 uA (ss_bcs sample 30) and the ratio at or above 1.432 (ss_bcs sample 17), so trip_falling_mismatch is met and left signoff/pending.

`signoff sim benches/regulator_crossings.toml handover dc --corner ff_hot_low,ss_hot_low,ss_bcs,ff_wcs --samples 0` at 6d93ff6, every block on the schematic:

| Corner | handover.vout_dev_mv | switches | dc.vout_min_v | dc.vout_max_v | dc.load_reg_mv_per_ma | dc.x_headroom_v |
|---|---|---|---|---|---|---|
| ff_hot_low | 34.8 | 2 | 1.1984 | 1.2014 | 0.070 | 0.408 |
| ss_hot_low | 38.8 | 2 | 1.1937 | 1.1980 | 0.169 | 0.232 |
| ss_bcs | 25.2 | 2 | 1.1928 | 1.1948 | 0.084 | 0.215 |
| ff_wcs | 32.2 | 2 | 1.2009 | 1.2038 | 0.050 | 0.945 |

The step benches and stab were not run at the crossings.

## With the two-stage units switched at their sources

`signoff sim benches/regulator_crossings.toml handover dc --corner ff_hot_low,ss_hot_low,ss_bcs,ff_wcs --samples 0` at 5609256, every block on the schematic; the handover again with the bench at 10 ns steps:

| Corner | handover.vout_dev_mv | switches | dc.vout_min_v | dc.vout_max_v | dc.load_reg_mv_per_ma | dc.x_headroom_v |
|---|---|---|---|---|---|---|
| ff_hot_low | 34.3 | 2 | 1.1984 | 1.2022 | 0.034 | 0.408 |
| ss_hot_low | 38.4 | 2 | 1.1945 | 1.1990 | 0.121 | 0.232 |
| ss_bcs | 24.9 | 2 | 1.1933 | 1.1956 | 0.049 | 0.215 |
| ff_wcs | 31.7 | 2 | 1.2009 | 1.2046 | 0.011 | 0.945 |

With 20 ns steps the handover at ff_wcs stopped with 'timestep too small' at node vref 1 us into the ramp, before its mode change, as sample 9 of the handover with mismatch did at tt (doc/handover_mismatch.md); at the other three crossings it read within 0.1 mV of the figures above. The block rows of signoff/crossings.toml do not use ldo_fvf, and the step benches and stab were not run at the crossings.

## With every block drawn

signoff/crossings.toml now simulates the drawn blocks as extracted, as signoff/ldo.toml does, because the schematics no longer carry estimated wire loads. `signoff sim signoff/crossings.toml blk_modecmp --corner ss_hot_low` on the extracted comparator read a decision delay of 9.70 ns (9.32 to 10.08 ns over 30 mismatch samples, which no row limits), a rising trip of at most 3.60 uA and a falling trip of at least 1.47 uA over the samples, and a hysteresis ratio of 1.488 (1.458 at least over the samples). The other crossings and rows were left to the whole run.

## Hot corners at the lowest input

Slow and typical transistors at 105 C and 1.5 V in are where the control units' transconductance and the pass devices' gm over gds are lowest, and the sign-off corners never run them. signoff/crossings.toml holds two more corners for them, ss_hot_wcs and tt_hot_low, with the specification's supply rejection row at both (psr_hot) and its undershoot row at ss_hot_wcs (undershoot_hot), on the same extracted blocks and route loads as signoff/ldo.toml. The block rows keep their four crossings. Before the bias change in the note on supply rejection when hot, psr read 17.58 dB at ss_hot_wcs and 19.14 dB at tt_hot_low, and the step 250.1 mV at ss_hot_wcs.

In the CI run at 81d6a6e:

| Row | Limit | ss_hot_wcs | tt_hot_low |
|---|---|---|---|
| psr_hot (psr.psr_100k_db) | at least 20 dB | 36.03 | 37.65 |
| undershoot_hot (step_up.undershoot_mv) | at most 250 mV | 242.7 | |

The same run read the block rows at the four crossings: main_entry 0.372 mA at least (ff_wcs), main_share 3.86 at least (ss_bcs), main_drive 34.4 mA at least (ss_hot_low), hysteresis_low_supply 1.492 at least (ss_hot_low), decision_delay 9.74 ns at most (ss_hot_low), and over 30 samples a crossing a falling trip of 1.238 uA at least and a rising trip of 3.40 uA at most (ss_bcs), with the ratio at 1.457 or more.

