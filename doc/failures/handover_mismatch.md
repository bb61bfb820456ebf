# The handover over 10 mismatch samples exceeds 40 mV

`make mismatch-handover` at 6d93ff6 read vout_dev_mv 40.3, 40.6 and 43.2 mV in samples 1, 3 and 5 of 10 at tt, against the 40 mV that our row function_mismatch takes from the locked function row, and sample 10 stopped with 'timestep too small' at node vref (doc/handover_mismatch.md). The nominal run reads 34.1 mV.

## Cause

The deviation is read from 1.2 V, so it adds the sample's DC offset to the handover's own dip. In every sample VOUT falls 30 to 35 mV below its own zero-load level just after MODE rises: first 23 to 30 mV at 0.3 us into the ramp, at about 0.06 mA, where the zero-load loop is too slow for the ramp (failure note on the dip at the ramp's start), and then again at the mode change. The samples that exceed 40 mV rest 6 to 8 mV low at zero load. The dip itself moves by only 5 mV between samples, so the DC offset decides which samples pass. With the DC offset allowed to reach 40 mV at 3 sigma by the specification's DC row, the handover can hold 40 mV in every sample only if its own dip is far smaller than 30 mV.

The dip at the ramp's start comes from the loop's speed at zero load, which the quiescent current bounds (78.7 uA of 80 at tt in the whole signoff run at 6d93ff6).

The second dip comes from the mode change itself. A scratch copy of the nominal handover deck at tt with the inner nodes saved showed the fold rise 53 mV and x 15 mV within 20 ns of MODE rising, so M_SUB carried less and VOUT fell 22 mV. The three two-stage units sat behind an NMOS drain switch: in FVF mode their drains floated up to VSNS (1.19 V), and the switch dumped that charge into the fold.

## Fix

The units' drains now stay on the fold, and four LV PMOS of 2 um by 0.13 um on enb switch their sources to VSNS. In FVF mode the sources rest near 0.68 V, so the units are off, and every gate-source voltage of the switches stays under the 1.65 V of the LV devices. Scratch copies of the handover deck (tt, fast_hot, slow_cold) with this change read the lowest point after MODE rises at 24.5, 26.0 and 21.4 mV below rest, against 33.3, 36.6 and 28.5 mV before. The stop in sample 10 was not looked into separately.

`make mismatch-handover` at 5609256 reads at most 31.7 mV in the nine samples that ran (doc/handover_mismatch.md), and the whole `signoff run signoff/ldo.toml` at 5609256 reads 26.8 mV at tt, 27.0 mV at slow_cold and 32.1 mV at fast_hot (34.1, 34.2 and 33.8 mV before).

## Status

Sample 9 of that run stopped with 'timestep too small' at node vref at 21.0 us, before its mode change. The handover bench now limits its steps to 10 ns (20 ns before): a scratch copy of sample 9's deck completed at 10 ns and at 5 ns steps, and stopped again with more iterations a time point (itl4 at 100). `make mismatch-handover` with 10 ns steps reads at most 31.7 mV over all ten samples (sample 3), so function_mismatch is met and left signoff/pending.
