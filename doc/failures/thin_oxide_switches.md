# Thin-oxide source switches saw the input rail at power-up

The four LV PMOS source switches of the two-stage units (xmsw2c1 to xmsw2c4 in ldo_fvf) had their gates on enb, which sits at VIN in FVF mode. While VOUT was still low at power-up their source node s2 sagged, and the gate-to-drain voltage reached 1.79 V with a 1 us VIN ramp at fast_hot on the extracted core, against the kit's 1.6 V for sg13_lv devices. The new stress bench, run on the circuit before the repair (`signoff sim signoff/ldo.toml stress --corner fast_hot`), read lv_stress_max_v 1.788 V, at xldo.xfvf.x65, gate to drain, 3.77 us into the 1 us ramp.

## Fix

An HV inverter of en, supplied by VOUT (xmsdp, xmsdn), drives a new net s2off on the switches' gates. The gate then swings between 0 and VOUT and never reaches VIN, so every terminal of the switches stays at or below VOUT. The inverter's PMOS sits in the VIN well beside xmrz.

The same bench showed that vrep, the replica's output, rose to 1.6 V while the bias was missing (no replica load current), and Mc3 carried it onto c3, the gate of the LV sink xmc3d (1.595 V gate to source in a scratch copy of the bench with IBIAS missing, schematic, fast_hot). xmhr now holds the replica's gate xr at VIN until the bias is present (see the note on the power-up overvoltage), so the replica pass is off and vrep stays low.

## Result

`signoff sim signoff/ldo.toml stress` with the drawn ldo_fvf reads lv_stress_max_v 0.989 V at tt, 1.018 V at slow_cold and 1.134 V at fast_hot (at af14b2f, before the fold was trimmed to 22 uA; the whole run's figures are in the README).
