# VOUT sat 16 to 44 mV low

The control current is a difference, I_C = I_FA - I_F, while the first replica leg took its current from one PMOS source. The fold sinks sit at 0.2 V and lose about 5% (10% at slow_cold), so Mc1 ran 15 to 25% below Mc2's density (scratch operating points at the three corners). With Mc1 in weak inversion (gm/I near 11) VOUT was 16 mV low at tt. Once Mc1 was moved to gm/I near 6 for a faster x slew, the same error gave 44 mV.

Fix: the replica is a quarter-scale FVF. Its fold sink, its x load and its cascode are quarter copies at the same node voltages, and a small replica pass device closes its loop, so Mc2 carries exactly the same fold difference as Mc1. Scratch operating points then gave VOUT within 4 mV of VREF at tt, slow_cold and fast_hot.
