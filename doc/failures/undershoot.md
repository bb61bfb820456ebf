# The 1 us step up dips VOUT by more than 250 mV at fast_hot

The undershoot row misses at fast_hot. The whole `signoff run signoff/ldo.toml` with the drawn ldo_fvf and ldo_pass (merged extracted netlists) read 273.3 mV at fast_hot and 221.7 mV at tt, against 250 mV. On the schematic the best figure at fast_hot was 250.8 mV (`signoff sim signoff/ldo.toml step_up --corner fast_hot`, I_off at 300 uA, before the sink mirror's capacitor).

## Analysis

At zero load M_SUB carries only the bleed and its share of the idle current, about 26 uA, in weak inversion. When the load starts to rise, the 100 pF supplies it, and x follows VOUT down through C_M. M_SUB reaches the rising trip (0.28 mA at fast_hot) only once its Vsg has risen by n Vt ln(0.28 / 0.026), about 100 mV at 105 C against 80 mV at 27 C. step_up prints the time from the load crossing the trip to MODE rising as 36 ns at tt and 41 ns at fast_hot, of which the comparator takes 8.4 to 9.8 ns, and M_MAIN then reaches 1 mA 8 to 12 ns later. The load ramps at 20 mA/us, so the dip grows with the square of that delay (20 mA/us times 50 ns squared over 2 C_L is 250 mV). Both the weak-inversion swing and the comparator's delay are largest hot.

The two levers that would shorten the delay both hit other rows. A larger zero-load current in M_SUB costs quiescent current, and iq reads 78.7 uA of 80 at tt (whole signoff run at 6d93ff6). A lower rising trip shrinks the swing by ln of the ratio, but trip_falling (at least 1.2 uA in isns) and the hysteresis ratio of 1.4 hold the band, and the comparator's worst falling trip over 30 samples a corner is 1.27 uA, 6% above its limit (note on the comparator's mismatch).

## Attempts

1. A faster comparator (13 ns to 8.4 to 8.7 ns, note on the comparator's latency) and stage 2 at N m / K of 6. The whole signoff run on the schematic read 254.6 mV at fast_hot (was 276 mV), 231.5 mV at tt and 206.0 mV at slow_cold.
2. The main path entering early, at an M_SUB current of 0.1 mA, below the rising trip (note on the main path's slow turn-on). It read 243 mV at tt on an earlier circuit, but the handover then kicked VOUT by 60 mV at the rising trip, so the entry moved back above the trip.
3. I_off at 300 uA, so that M_MAIN enters at 0.38 to 0.46 mA at every corner and crossing (note on the main path's entry at 2.0 V). step_up read 250.8 mV at fast_hot on the schematic.
4. The two-stage sink's surge at the mode change pulled x down early and helped the step: without the capacitor on c3, step_up read 256.4 mV at fast_hot with the drawn ldo_fvf, and 263.5 mV with it. The capacitor stays, because the same surge pushed the handover past 40 mV (note on the handover at fast_hot).

The whole `signoff run signoff/ldo.toml` at 6d93ff6, with the comparator's reference units on their own diode, reads 267.2 mV at fast_hot, 250.3 mV at tt and 219.5 mV at slow_cold, with 42.2 ns from the load crossing the trip to MODE and 54.3 ns to M_MAIN carrying 1 mA at fast_hot. `signoff sim signoff/ldo.toml step_up --corner tt` reads 250.3 mV at both 9dd3d52 and 6d93ff6, so the new reference did not move the tt figure; the row now misses at tt by 0.3 mV as well.

5. The two-stage units switched at their sources instead of their drains (note on the handover with mismatch). Behind a drain switch the units' drains floated up to VSNS in FVF mode, and at the mode change that charge lifted the fold and x, so M_SUB carried less just as the step needed more. Scratch copies of the step_up deck read 237.9 mV at tt and 255.2 mV at fast_hot with the switch added to the extracted ldo_fvf.

## Result

With the fifth change drawn, the whole `signoff run signoff/ldo.toml` at 5609256 reads 248.6 mV at fast_hot, 234.1 mV at tt and 204.6 mV at slow_cold, with 42.2 ns from the load crossing the trip to MODE and 53.3 ns to M_MAIN carrying 1 mA at fast_hot. The row is met, with 1.4 mV to spare at fast_hot, and left signoff/pending. That margin leaves little room for the wiring of the blocks not drawn yet; a decision path that does not wait for M_SUB to carry the trip current, for example a detector of VOUT's slope, would be a change of the architecture.
