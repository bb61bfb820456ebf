# Handover with mismatch

`make mismatch-handover` runs the handover bench at tt over 10 mismatch samples (fixed seeds), outside CI. Its last run, on the schematic of the commit that added this note, gave:

| Sample | vout_dev_mv | switches |
|---|---|---|
| 1 | 32.5 | 2 |
| 2 | 38.0 | 2 |
| 3 | stopped at 219.3 us | |
| 4 | 47.0 | 2 |
| 5 | 45.1 | 2 |
| 6 | 43.7 | 2 |
| 7 | 32.7 | 2 |
| 8 | 41.6 | 2 |
| 9 | stopped at 219.4 us | |
| 10 | 35.8 | 2 |

Every sample that ran changed mode exactly once up and once down, so the hysteresis held against the sense and comparator mismatch. Four of the eight exceed 40 mV, the kick at the rising mode change that the note on the handover at fast_hot describes. Samples 3 and 9 stop with 'timestep too small' at VREF on the falling ramp, near the falling trip, so they give no figure. The nominal run reads 33.6 mV.
