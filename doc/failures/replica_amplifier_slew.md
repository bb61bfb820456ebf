# Start-up slowed by the shared amplifier tail

With one shared tail, `signoff sim` of startup at slow_cold read settle_us 52.3 at 0 and 20 mA, against 44.4 us with the two separate tails (limit 50 us). The shared tail can drive at most 0.5 uA into o1, and at full steering one 400 kohm half drops 0.2 V and pushes the tail into triode. A scratch transient showed o1 climbing from 0 V at about 0.05 V/us while vctrl stayed at 0 V for the first 20 us. The separate tails had driven about 1 uA into 8 pF.

An HV NMOS from VIN to o1, with its gate on VREF, charged o1 to VREF less a threshold at power-up and was off in operation. Start-up at slow_cold then read 43.5 us (1 um long) and 44.6 us (4 um long). Both versions made the fallback transient of one mismatch sample of dc fail at 22 mA or at light load ('timestep too small', trouble with node vref), sample 4 at tt for the 1 um device and sample 10 at fast_hot for the 4 um device. The same samples converge without the device, so it was removed.

Those dc samples stop at the comparator's trips, as other samples did without the device, and which sample stops moves with any change in the circuit (see the note on the solver at the trips). Once the solver options were mended, the device went back in, 1 um by 1 um, drawn in the replica pair's row of ldo_fvf. With ldo_fvf extracted, `signoff sim` of startup reads settle_us 44.9 at slow_cold, 27.2 at tt and 16.0 at fast_hot.
