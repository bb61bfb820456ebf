# The solver stopped at the comparator's trips

A dc sweep crosses the comparator's hysteresis, where the DC solution jumps from one mode to the other. With mismatch, `signoff sim` of dc stopped in 1 to 4 of 30 samples at a corner, at the rising trip of the up sweep (0.3 to 0.4 mA) or at the falling trip of the down sweep. Newton failed at the sweep point, and the fallback transient then stopped with 'timestep too small'. The handover at tt stopped the same way at 219.3 us, near the falling trip on the ramp down, after M2 took M_SUB's finger width. Which sample failed moved with small changes anywhere in the circuit, for example a start-up device on o1 that is off in DC.

ngspice names vref in most of these messages. vref is the first node in the netlist's order that had not converged, and nothing is wrong there: a scratch handover with every node saved showed det and n1 of the comparator in their switching region at the stop, while vref had moved by microvolts.

Scratch runs of the failing decks showed:

- handover at tt completes with a 5 ns maximum step, with gmin at 1e-14, with reltol at 1e-5, or with a 1 Tohm shunt on every node, and stops with the trapezoidal method or with 40 Newton iterations a time point.
- The three dc samples that stopped at tt (2, 17 and 18) complete with the 1 Tohm shunt.
- With the shunt, sample 3 at fast_hot still stopped at the rising trip, and completes with 500 Newton iterations a sweep point (itl2) or with gmin at 1e-14.
- A 10 Gohm shunt moved VOUT by 0.6 mV. The 1 Tohm shunt moved none of the nominal dc figures in their fourth decimal.
- With the shunt and 500 Newton iterations a sweep point, the whole dc run with 30 samples a corner still stopped in 2 of 90 samples (tt 23 and slow_cold 27), now at the rising trip, and took three times as long. Ramping the sources in the fallback transient did not help either.
- A slow transient ramp, 22 mA in 1 ms each way, read VOUT within 0.1 mV of the dc sweep but stopped at the falling trip at tt. With ideal resistors in place of the kit's four resistors it completed, and with only two of them replaced it stopped at the other trip. A 50 ns maximum step also completed it, at four times the run time.

Fix, in two parts:

- signoff/ldo.toml runs every bench with `rshunt=1e12`. The handover then completes at tt, slow_cold and fast_hot (35.4, 35.1 and 34.9 mV in `signoff sim` of handover).
- The dc bench no longer crosses the hysteresis. It holds FVF mode with FORCE_FVF from zero to 0.6 mA, past every rising trip, and two-stage mode with FORCE_2ST from 22 mA down to 0.05 mA, below every falling trip. Every DC point of the regulator lies on one of the two curves, and the extra points near the trips can only widen the window. Where the curves overlap they agree with the old sweeps within 0.01 mV at tt and fast_hot. `signoff sim` of dc with 30 samples a corner completes all 93 runs in about 2.5 minutes (the old sweep took 10 to 28 minutes) and reads vout_low 1.1730 V at slow_cold and vout_high 1.2187 V at fast_hot, both at 3 sigma.

The new mode comparator (see the note on its mismatch) then made the trip sweeps of stab and step_up stop at tt and the handover stop at fast_hot, with the shunt in place. Scratch copies of the three failing decks completed with gmin at 1e-14 S beside the shunt, while without the shunt stab stopped at tt, and with a 100 Gohm shunt stab stopped too. signoff/ldo.toml and signoff/crossings.toml now run with `rshunt=1e12 gmin=1e-14`, and the whole `signoff run signoff/ldo.toml` at 5464f18 gave a value for every row at every corner and sample.

The transient through the trips stays sensitive to small changes, so the stab and step_up benches, which find the trip currents with dc sweeps at the nominal corners, are watched in every sign-off run.

Switching the two-stage units at their sources (note on the handover with mismatch) moved the stops again. The whole `signoff run signoff/ldo.toml` at 20e11d3 lost every stab row at tt: the up sweep stopped at the rising trip (20 pF), and the operating point at 1.1 I_up, free after the point forced to FVF mode, stopped in the transient fallback with every node at NaN (20 and 100 pF). Scratch copies of the tt deck showed:

- The trip sweep completes with 500 Newton iterations a sweep point (itl2) or with 50 nA steps, and still stops with 70 or 200 nA steps.
- With itl2 at 500, `signoff sim` of stab still stopped at 1.1 I_up at tt. Running the points in an order that reaches each free point beside the band from its own mode moved the stop to the first operating point of that point; holding each point's mode with a force input in its first operating point moved it to the point forced to FVF mode at 1.1 I_up. The fallback starts afresh in each operating point, so the order alone does not decide.
- More Newton iterations at an operating point (itl1 at 1000, itl4 at 100) did not help, and neither did a 10 us or 1 us ramp of the sources in the fallback, nor 50 ns steps. With 200 ns steps the scratch deck with the holds, cut after the point at 1.1 I_up in two-stage mode, ran all its points.

Fix: stab holds each point's mode in its first operating point and releases it in the next two, signoff/ldo.toml runs with `itl2=500`, and the fallback takes 200 ns steps (`optran 1 1 1 200n 300u 0`). `signoff sim signoff/ldo.toml stab` at 5609256 then gave every point at every corner. The transient through the trips stays sensitive to small changes in the circuit.

