# VOUT followed a fast VIN ramp at power-up

With a 1 us VIN ramp at fast_hot the extracted core's VOUT peaked at 1.63 V, and with IBIAS missing at 1.67 V (stress bench before the repair: vout_peak_ramp1_v 1.6307, vout_peak_no_ibias_v 1.6680). IBIAS charges the bias gates slowly, so the x load, the fold and the bleed were off while VIN rose. The comparator's det node started low, so the regulator powered up in two-stage mode, and x and mg trailed VIN by only about 0.4 V. Both pass devices charged the load toward VIN. The start-up bench ramped VIN in 10 us only, where the peak is 0.01 mV, so the locked startup_peak row never saw it.

## Fix

A bias-good signal bgood in ldo_bias holds both pass gates and the replica's gate at VIN and det at VIN (FVF mode) while it is low. bgood starts low and is held there by a weak, always-on HV NMOS (0.3 um by 100 um, 0.09 to 0.26 uA over the corners) and 0.2 pF of MIM to ground. Half a pbias unit pulls it up once the bias is present. During a ramp pbias follows VIN through the gate capacitance of the PMOS sources, so the half unit stays off until IBIAS has charged the bias bank. The holds are HV PMOS switches from VIN: xmhx on x and xmhm on mg in ldo_stage2, xmhd on det in ldo_modecmp, and xmhr on xr in ldo_fvf.

## Attempts

1. A detector from nbias (a half unit against a long pull-up) followed by an inverter. Its output defaults high, that is released, while its input lags VIN, so the holds came on only at 1 us, after VOUT had followed VIN to 1.27 V (scratch power-up deck, schematic, fast_hot).
2. bgood as the node pulled up by the pbias half unit against the weak pull-down, with no inverter. It defaults to hold, but about 15 fF of PMOS gate over VIN's wells lifted it to 60% of VIN during the ramp, so M_SUB still charged VOUT to 1.16 V before x was held.
3. The same with 0.2 pF on bgood. VOUT stays below 0.49 V until the bias is present, and settles without overshoot.

With the holds, the 1 us ramp at slow_cold settled in 49.5 us on the schematic, against 50 us. o1, the replica amplifier's output, starts from VREF less a threshold (the start-up device xmsu) and the pair's 0.5 uA then slews 6.4 pF for over 20 us. xmpo now presets o1 to VREF while bgood is low, within about 0.15 V of where o1 settles, and the same run reads 30.3 us.

## Result

`signoff sim signoff/ldo.toml startup stress` with the drawn ldo_fvf at af14b2f: startup settle_us at most 28.8 us (slow_cold), peak_mv at most 70.6 mV (fast_hot, 1 us ramp at zero load); vout_peak_no_ibias_v 0.369 V at slow_cold, 0.444 V at tt and 0.585 V at fast_hot.

xmpo loads VREF while the bias is missing, only to charge o1's 6.4 pF. In operation bgood is at VIN and xmpo is off, so VREF is a gate load as the ports table says.
