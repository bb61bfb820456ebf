# Mismatch samples of dc stop at the falling trip

With the replica changes, `signoff sim` of dc at fast_hot with 30 samples stopped in samples 3 and 23. The falling sweep reached 0.3 mA, where the comparator leaves two-stage mode, Newton failed, and the fallback transient stopped with 'timestep too small' (trouble with node vref). The rising sweep of both samples completed. The same deck had run all 30 samples at fast_hot with a start-up device on o1, which then made one sample fail at tt instead, so the failure moves with small changes anywhere in the circuit.

This is open. The sweep crosses the comparator's hysteresis, where the DC solution jumps, and the fallback transient is the only path across. Holding the mode with the force inputs for each half of the sweep, or a smaller step near the trips, are the candidates.
