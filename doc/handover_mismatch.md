# Handover with mismatch

`make mismatch-handover` runs the handover bench at tt over 10 mismatch samples (fixed seeds), outside CI, on the same netlists as signoff/ldo.toml (ldo_fvf and ldo_pass extracted, the rest as schematics). Its last run, with the circuit of 5609256 and the handover bench at 10 ns steps (`signoff sim benches/mismatch/handover.toml handover --corner tt --samples 10`), gave the table below and met function_mismatch and function_switches_mismatch. VOUT at rest, the dip at the ramp's start, the load at which MODE rose and the dip after it were read from each sample's waveform of that run.

| Sample | vout_dev_mv | switches | VOUT at zero load (V) | dip at the ramp's start (mV) | load at MODE rising (mA) | lowest point after MODE rises, below rest (mV) |
|---|---|---|---|---|---|---|
| nominal | 26.7 | 2 | 1.1993 | 25.9 | 0.226 | 24.3 |
| 1 | 24.6 | 2 | 1.2054 | 22.4 | 0.210 | 21.6 |
| 2 | 28.7 | 2 | 1.2073 | 25.1 | 0.259 | 25.5 |
| 3 | 31.7 | 2 | 1.1950 | 26.7 | 0.207 | 26.1 |
| 4 | 22.5 | 2 | 1.2028 | 25.2 | 0.248 | 24.1 |
| 5 | 22.3 | 2 | 1.2082 | 27.4 | 0.231 | 29.5 |
| 6 | 30.1 | 2 | 1.2006 | 30.7 | 0.292 | 28.6 |
| 7 | 31.5 | 2 | 1.1934 | 24.8 | 0.345 | 22.1 |
| 8 | 26.6 | 2 | 1.1965 | 23.2 | 0.246 | 22.7 |
| 9 | 23.6 | 2 | 1.2034 | 24.3 | 0.210 | 24.5 |
| 10 | 24.4 | 2 | 1.2002 | 24.6 | 0.256 | 23.7 |

Every sample changed mode exactly once up and once down and stayed within 31.7 mV of 1.2 V, against our own 40 mV (function_mismatch, which holds each sample to the locked function row's limit).

Earlier runs:
- With the circuit of 5609256 and 20 ns steps, sample 9 stopped with 'timestep too small' at node vref at 21.0 us, 1 us into the ramp and before its mode change; the other nine read the same figures within 0.3 mV.
- Before the two-stage units were switched at their sources, at 6d93ff6, samples 1, 3 and 5 read 40.3, 40.6 and 43.2 mV, and sample 10 stopped the same way at 21.47 us (failure note on the handover with mismatch). The samples' offsets differ from those of the later runs, whose netlist has other devices.
