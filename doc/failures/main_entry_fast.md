# M_MAIN joined at the rising trip at 2.0 V

At ff_wcs (ff, 2.0 V, 105 C, res and cap wcs) the handover read vout_dev_mv 40.8 against 40. VOUT rose from 1.180 to 1.241 V in the 0.4 us after MODE rose, at 0.29 to 0.37 mA of load. The block bench put the cause in stage 2. With 270 uA of offset current, M_MAIN reached 0.1 mA at an M_SUB current of only 0.336 mA at ff_wcs and fast_hot, against 0.370 mA at tt and 0.417 mA at slow_cold. The rising trip sits near 3.46 uA of isns there, which is about 0.336 mA of M_SUB, so the main path joined as soon as the mode changed.

The entry falls at 2.0 V because M2's drain sits at the mirror diode, so M2 sees about 1.35 V across it against 0.8 V for M_SUB, and at L = 0.4 um it carries more than its 1/K share.

Fix: I_off is 300 pbias units instead of 270. M_MAIN now reaches 0.1 mA at 0.378 mA of M_SUB at ff_wcs and 0.461 mA at ss_bcs, and the handover at ff_wcs reads 37.8 mV. The larger offset moves a little more of 20 mA onto M_SUB, which costs 3 mV of x headroom at ss_bcs (0.2048 V against 0.2077 V, limit 0.2 V).

Runs:
- `signoff sim benches/regulator_crossings.toml handover --corner ff_wcs` (40.804 mV before, 37.847 mV after)
- `signoff sim signoff/crossings.toml blk_stage2 --corner ff_wcs,ss_bcs` (entry_sub_ma 0.3355 and 0.4174 before, 0.3777 and 0.4607 after)
- `signoff sim benches/regulator_crossings.toml dc --corner ss_bcs` (x_headroom_v 0.2077 before, 0.2048 after)
