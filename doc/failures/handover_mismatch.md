# The handover over 10 mismatch samples exceeds 40 mV

`make mismatch-handover` at 6d93ff6 read vout_dev_mv 40.3, 40.6 and 43.2 mV in samples 1, 3 and 5 of 10 at tt, against the 40 mV that our row function_mismatch takes from the locked function row, and sample 10 stopped with 'timestep too small' at node vref (doc/handover_mismatch.md). The nominal run reads 34.1 mV.

## Cause

The deviation is read from 1.2 V, so it adds the sample's DC offset to the handover's own dip. In every sample VOUT falls 30 to 35 mV below its own zero-load level just after MODE rises: first 23 to 30 mV at 0.3 us into the ramp, at about 0.06 mA, where the zero-load loop is too slow for the ramp (failure note on the dip at the ramp's start), and then again at the mode change. The samples that exceed 40 mV rest 6 to 8 mV low at zero load. The dip itself moves by only 5 mV between samples, so the DC offset decides which samples pass. With the DC offset allowed to reach 40 mV at 3 sigma by the specification's DC row, the handover can hold 40 mV in every sample only if its own dip is far smaller than 30 mV.

The dip at the ramp's start comes from the loop's speed at zero load, which the quiescent current bounds (78.7 uA of 80 at tt in the whole signoff run at 6d93ff6). The stop in sample 10 has not been looked into.

## Status

No attempt yet. function_mismatch stands in signoff/pending with its worst figure.
