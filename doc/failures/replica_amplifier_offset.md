# Replica amplifier had a systematic offset

The first replica amplifier drove an NMOS second stage, so its first-stage output sat at an NMOS gate-source voltage (0.70 V) while the mirror diode sat near 0.98 V. That imbalance of drain voltages gave about 13 mV of offset at vrep in a scratch operating point at tt.

Fix: the second stage is a PMOS common source with exactly four load units at four times the current, so o1 rests at the diode's level. The same operating point then put vrep within 0.3 mV of VREF. That amplifier was later replaced by a single stage (see the notes on the replica loop).
