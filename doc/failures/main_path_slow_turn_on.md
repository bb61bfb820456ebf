# M_MAIN turned on too late on the 1 us step

With K = 40 and I_off = 24 uA, stage 2 sank only (m / K) I_SUB, which is 25 uA at the trip. When the mode changed, I_off pulled mg up toward VIN before stage 2 could pull it down, and M_MAIN conducted about 40 ns after the trip. Until then M_SUB carried the ramp with its gate held to VOUT by C_M, so VOUT dipped about 250 mV in a scratch transient of the core blocks at tt, with the mode switch driven by an ideal source.

Fix: m / K is 0.4 (K = 10), and N is 10 to keep N m / K at 4, so stage 2 sinks 0.4 I_SUB. I_off is 40 uA, so the main path enters from zero at an M_SUB current of 0.1 mA, below the rising trip, and stage 2 already outweighs I_off at the trip. The control pair runs at gm/I near 6 with a smaller C_M, so x slews faster against VOUT. In the same scratch transient the dip fell to about 190 mV. The entry point later moved back above the rising trip to keep the handover clean (see the handover note), and The whole signoff run now reads 254 mV at tt, 236 mV at slow_cold and 276 mV at fast_hot on step_up.
