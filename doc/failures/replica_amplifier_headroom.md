# VOUT sat 24 mV low at VIN = 1.5 V

At 1.5 V the replica amplifier's mirror diode sat at 0.68 V while the input pair's sources sat near 0.6 V, so the pair ran in triode. The output o1 also hit its ceiling near 1.4 V, because the follower to vctrl dropped 0.87 V with its body effect. `signoff sim` of dc at tt and 1.5 V read 1.1757 V at zero load, and 1.1588 V at slow_cold.

Fix: a long, narrow input pair (2 um by 8 um) for a larger Vgs, degeneration by a resistor between two tails so it drops nothing in DC, a wide PMOS mirror (40 um by 4 um) for a lower Vsg, and a wide follower at 1 uA. A scratch operating point at 1.5 V read o1 at 1.27 V and VOUT 1.1951 V at tt.
