# VOUT dips at the start of the handover ramp when hot at 1.5 V

The handover reads vout_dev_mv 44.5 at ss_hot_low (ss, 1.5 V, 105 C, res and cap bcs) and 40.6 at ff_hot_low (ff, 1.5 V, 105 C, bcs), against 40. The lowest point is in FVF mode at about 80 uA of load, 0.4 us into the ramp, before any mode change.

Two causes add up:
- The zero-load loop is too slow for the ramp. M_SUB idles near 35 uA in weak inversion and must reach about 115 uA, so x must fall by n UT ln 3.3, which grows with temperature, while x moves against VOUT only through I_C / C_M. With an ideal 0.2 mA/us current ramp in place of the load driver, a scratch copy of the deck reads 37.5 mV at ss_hot_low and 31.2 mV at ff_hot_low (26.5 mV at tt). At ss_hot_low VOUT also rests 4 mV low at zero load (blk_fvf reads vout_0ma_v 1.1960 V against vrep_v 1.1991 V).
- The load driver lags. Its reference idles at 50 nA, so the load starts from 0.6 uA, stays near zero for about 150 ns and then catches up at up to 0.8 mA/us, four times the named slope. That adds 7 mV at ss_hot_low and 9 mV at ff_hot_low.

Not mended here. The loop's speed at zero load is set in ldo_fvf (I_C, C_M and the replica's zero-load offset), and the bleed in ldo_bias has no room under the 80 uA quiescent limit (75.4 uA at tt). Open in signoff/pending.

Runs:
- `signoff sim benches/regulator_crossings.toml handover --corner ss_hot_low,ff_hot_low`
- `signoff sim signoff/crossings.toml blk_fvf --corner ss_hot_low`
