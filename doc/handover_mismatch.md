# Handover with mismatch

`make mismatch-handover` runs the handover bench at tt over 10 mismatch samples (fixed seeds), outside CI, on the same netlists as signoff/ldo.toml (ldo_fvf and ldo_pass extracted, the rest as schematics). Its last run, at 6d93ff6 (`signoff sim benches/mismatch/handover.toml handover --corner tt --samples 10`), gave the table below. The start dip, the dip after the mode change and VOUT at rest were read from each sample's waveform of that run.

| Sample | vout_dev_mv | switches | VOUT at zero load (V) | dip at the ramp's start (mV) | load at MODE rising (mA) | lowest point after MODE rises, below rest (mV) |
|---|---|---|---|---|---|---|
| nominal | 34.1 | 2 | 1.1993 | 26.3 | 0.225 | 33.3 |
| 1 | 40.3 | 2 | 1.1919 | 23.4 | 0.256 | 32.1 |
| 2 | 29.8 | 2 | 1.2054 | 25.0 | 0.226 | 35.2 |
| 3 | 40.6 | 2 | 1.1934 | 28.8 | 0.206 | 34.0 |
| 4 | 39.3 | 2 | 1.1943 | 26.5 | 0.244 | 33.6 |
| 5 | 43.2 | 2 | 1.1917 | 29.1 | 0.267 | 34.9 |
| 6 | 38.0 | 2 | 1.1972 | 29.5 | 0.166 | 35.2 |
| 7 | 28.1 | 2 | 1.2046 | 24.6 | 0.245 | 32.7 |
| 8 | 35.4 | 2 | 1.1967 | 24.5 | 0.269 | 32.1 |
| 9 | 28.7 | 2 | 1.2018 | 24.9 | 0.227 | 30.5 |
| 10 | stopped at 21.47 us | | 1.1865 | 25.0 | | |

Every sample that ran changed mode exactly once up and once down, so the hysteresis held against the sense and comparator mismatch. Three of the nine exceed our own 40 mV (function_mismatch, which holds each sample to the locked function row's limit), and sample 10 stops with 'timestep too small' at node vref at 21.47 us, 1.5 us into the ramp and before its mode change, so it gives no figure. function_mismatch stands in signoff/pending, and the failure note on the handover with mismatch gives the cause.
