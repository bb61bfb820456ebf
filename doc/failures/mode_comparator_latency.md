# The mode comparator decided too slowly on a rising load

`signoff sim` of blk_modecmp read delay_up_ns of 12.9 at tt, 13.5 at slow_cold and 13.0 at fast_hot, against a goal of 8 ns, and the step's undershoot grows with the square of that delay. Scratch runs with det's current and capacitance probed showed where the time goes:

- det sat within 30 mV of VIN in FVF mode, with the eight reference units in triode, and had to fall to the first inverter's threshold, about VIN less 0.65 V, before the hysteresis switch opened. det carried about 30 fF and the excess current only grew at three times the isns ramp.
- The 20 mirror units of 1 um2 put about 100 fF on isns, so the mirror's output lagged the ramp by about 2 ns.
- The inverter chain after det took about 2.5 ns.

Fix: the mirror units are half as wide, the reference units are short (1 um by 0.5 um), and ten more mirror units raise the gain from 3 to 5 in FVF mode. They are switched off by enb, after the hysteresis switch, so the falling trip and the two-stage current stay where they were. The same bench reads 8.4 ns at tt, 8.7 ns at slow_cold and 8.7 ns at fast_hot, which still misses 8 ns.

The smaller units cost matching. With 30 mismatch samples a corner the rising trip spreads from 2.6 to 5.1 uA of isns and the hysteresis ratio falls to 1.33 at slow_cold, so the rows hysteresis and trip_rising fail. Scratch variants that put a cascode under the reference or steered the hysteresis current at the mirror's output were no faster, because the references leave triode only 0.3 V below VIN. Neither goal is met yet: a detector whose threshold sits near VIN less 0.3 V, or larger mirror units with a lower isns capacitance elsewhere, are the next candidates.
