# The load driver held the step back and then jumped

The step benches drive the load through a cascoded 1:10 NMOS mirror fed by a PWL reference. At zero reference its shared gate sat at 0 V, so the reference had to charge the 1.4 pF gate to threshold on its own. On the 1 us step the load stayed at zero for about 30 ns and then rose by 0.75 mA in about 9 ns (85 mA/us against 20 mA/us), and the undershoot read about 18 mV more than with an ideal ramp (254.3 against 236.6 mV at tt, from the review of the first circuit). In a scratch ngspice run of the driver alone at tt, with VOUT held at 1.2 V, the load reached 1% of the step 34.5 ns into the edge. The handover bench worked around it by idling the reference at 0.2 uA (2 uA of load).

The cause is the weak-inversion start. The gate moves about 80 mV per decade of current, and each decade has to be charged by a reference that is still only a few uA, so the mirror lags far behind and then catches up at once.

Fix: the reference never drops below 50 nA, so the gate waits just below conduction with 0.5 to 0.6 uA of load. The step benches and the handover print that standing load as load_start_ua, and the handover's idle reference is gone. In the same scratch runs at tt, ss at -40 C and ff at 105 C, the load's 10 to 90% time is 799 ns on the 1 us edge and 160 ns on the 200 ns edge, and its peak slope between those points (over 5 ns) is 20.1 to 20.2 and 102.5 to 104.1 mA/us.

What remains is the first few ns. The load reaches 1% of the step 7 to 15 ns after the reference does and then catches up by about 0.2 mA, which reads 51 to 59 mA/us on the 1 us edge and 200 to 258 mA/us on the 200 ns edge over 5 ns. Any MOS load that starts from under 1 uA turns on this way, so the step benches take the slope between the 10% and 90% points.

We also tried a source follower on the shared gate, so that the reference charges only the small drain node. With 300 fF of damping on that node the load reached 1% of the step 1 to 5 ns after the reference, but the operating point of the stab bench then failed at 20 pF with too small a timestep at tt, with an ideal or a transistor bias for the follower, and with a 1 kohm bias the handover stopped at the rising trip instead. With enough damping (1 pF) to keep stab running at 20 pF, the load lagged as far as with the standing reference alone, so the follower was dropped.

## The slow ramp, hot

The crossing runs showed a second case of the same start. On the handover's 0.2 mA/us ramp at ss, 105 C, 1.5 V the load lagged the reference by about 150 ns and then caught up at up to 0.8 mA/us, four times the named slope, because the reference had to charge the output device's 1.1 pF gate through a decade of weak inversion. The dip at the ramp's start read 44.5 mV, against 37.5 mV with an ideal ramp in a scratch deck.

Fix: the output's gate hangs on a unity buffer in the bench, so the reference charges only the diode's own gate. The mirror's devices, cascodes and ratio are unchanged. `signoff sim benches/regulator_crossings.toml handover --corner ss_hot_low` then read vout_dev_mv 39.1 mV, and the load driver's own test (ratio 9.5 to 10.5 within 1% from 0.1 to 20 mA, standing load under 1 uA) still passes.
