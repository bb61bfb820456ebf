# M_MAIN joined at the rising trip at 2.0 V

At ff_wcs (ff, 2.0 V, 105 C, res and cap wcs) the handover read vout_dev_mv 40.8 against 40. VOUT rose from 1.180 to 1.241 V in the 0.4 us after MODE rose, at 0.29 to 0.37 mA of load. The block bench put the cause in stage 2. With 270 uA of offset current, M_MAIN reached 0.1 mA at an M_SUB current of only 0.336 mA at ff_wcs and fast_hot, against 0.370 mA at tt and 0.417 mA at slow_cold. The rising trip sits near 3.46 uA of isns there, which is about 0.336 mA of M_SUB, so the main path joined as soon as the mode changed.

The entry falls at 2.0 V because M2's drain sits at the mirror diode, so M2 sees about 1.35 V across it against 0.8 V for M_SUB, and at L = 0.4 um it carries more than its 1/K share.

Fix: I_off is 300 pbias units instead of 270. M_MAIN now reaches 0.1 mA at 0.378 mA of M_SUB at ff_wcs and 0.461 mA at ss_bcs, and the handover at ff_wcs reads 37.8 mV. The larger offset moves a little more of 20 mA onto M_SUB, which costs 3 mV of x headroom at ss_bcs (0.2048 V against 0.2077 V, limit 0.2 V).

Runs:
- `signoff sim benches/regulator_crossings.toml handover --corner ff_wcs` (40.804 mV before, 37.847 mV after)
- `signoff sim signoff/crossings.toml blk_stage2 --corner ff_wcs,ss_bcs` (entry_sub_ma 0.3355 and 0.4174 before, 0.3777 and 0.4607 after)
- `signoff sim benches/regulator_crossings.toml dc --corner ss_bcs` (x_headroom_v 0.2077 before, 0.2048 after)

## After the pass block was drawn

Drawing the pass block gave M_SUB 3 um fingers (was 10 um), which carry a little more current per um, so M2 with its 8 um fingers no longer copied M_SUB at exactly 1/8.3. `signoff run signoff/crossings.toml` then read a stage 2 gain of 3.66 at ss_bcs against the row's 3.8. M2 now has M_SUB's 3 um fingers (ng 24), and `signoff sim signoff/crossings.toml blk_stage2 --corner ss_bcs,ss_hot_low,ff_wcs,ff_hot_low` reads 3.84, 4.05, 4.95 and 4.41, with the main path entering at 0.38 to 0.46 mA of M_SUB.
