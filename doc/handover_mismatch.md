# Handover with mismatch

`make mismatch-handover` runs the handover bench at tt over 10 mismatch samples (fixed seeds), outside CI, on the same netlists as signoff/ldo.toml (ldo_fvf and ldo_pass extracted, the rest as schematics). Its last run, at 5609256 (`signoff sim benches/mismatch/handover.toml handover --corner tt --samples 10`), gave the table below. VOUT at rest, the dip at the ramp's start, the load at which MODE rose and the dip after it were read from each sample's waveform of that run.

| Sample | vout_dev_mv | switches | VOUT at zero load (V) | dip at the ramp's start (mV) | load at MODE rising (mA) | lowest point after MODE rises, below rest (mV) |
|---|---|---|---|---|---|---|
| nominal | 26.8 | 2 | 1.1993 | 26.0 | 0.226 | 24.3 |
| 1 | 24.7 | 2 | 1.2054 | 22.5 | 0.210 | 21.6 |
| 2 | 28.8 | 2 | 1.2073 | 25.1 | 0.259 | 25.5 |
| 3 | 31.7 | 2 | 1.1950 | 26.7 | 0.205 | 26.0 |
| 4 | 22.5 | 2 | 1.2028 | 25.3 | 0.247 | 23.9 |
| 5 | 22.0 | 2 | 1.2082 | 27.4 | 0.227 | 29.4 |
| 6 | 30.1 | 2 | 1.2006 | 30.8 | 0.292 | 28.6 |
| 7 | 31.5 | 2 | 1.1934 | 24.9 | 0.342 | 21.8 |
| 8 | 26.7 | 2 | 1.1965 | 23.2 | 0.246 | 22.7 |
| 9 | stopped at 21.0 us | | 1.2034 | 24.4 | | |
| 10 | 24.4 | 2 | 1.2002 | 24.6 | 0.256 | 23.7 |

Every sample that ran changed mode exactly once up and once down and stayed within 31.7 mV of 1.2 V. Sample 9 stops with 'timestep too small' at node vref at 21.0 us, 1 us into the ramp and before its mode change, so it gives no figure, and function_mismatch (our own row, which holds each sample to the locked function row's 40 mV) stays in signoff/pending for that stop. The samples' offsets differ from those of the run before the change, whose netlist had other devices.

The run before the two-stage units were switched at their sources, at 6d93ff6, read 40.3, 40.6 and 43.2 mV in samples 1, 3 and 5 of 10, and sample 10 stopped the same way at 21.47 us (failure note on the handover with mismatch).
