# Replica loop had 12 degrees of margin

Once the replica became a quarter-scale FVF, its own loop (Mc2, fold copy, replica pass device, 1.4 pF) added a pole near 1.7 MHz, while the two-stage replica amplifier crossed near 1.1 MHz. `signoff sim` of stab_replica read 11.9 degrees at tt and 11 to 17 degrees at the other corners.

Fix: first a 5.4 pF Miller capacitor and 0.6 pF in the replica FVF (62 degrees), then the single-stage amplifier of the ripple note, which crosses near 20 kHz with 86 to 89 degrees.
