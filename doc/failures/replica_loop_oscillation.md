# Replica loop oscillated

The first replica amplifier had a 0.6 pF Miller capacitor, a 2 uA second stage and 2.4 pF on vctrl. Its crossing (gm1 / Cc, about 45 Mrad/s) sat above the output pole (gm2 / C_vctrl, about 23 Mrad/s), so the loop settled into a limit cycle with a period near 7 us. vctrl swung between 0.45 and 0.84 V and VOUT wandered by 60 mV at zero load. The operating point still converged, to the unstable equilibrium, so only a transient showed it.

Fix: the second stage runs at 4 uA, the Miller capacitor is 2.4 pF and vctrl carries 1 pF. The crossing is now near 11 Mrad/s with the output pole near 100 Mrad/s. A scratch 20 us transient at tt from the operating point held vctrl within 1 mV. That amplifier was later replaced (see the notes on the replica loop).
