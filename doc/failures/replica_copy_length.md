# Longer replica copies moved VOUT 74 mV low

To give the quarter-scale fold sink copy and x load copy four times their area at the same current, they were first drawn at 4 um instead of the main devices' 2 um, with twice the width. At the same W/L the 4 um NMOS carried 10% more than the 2 um fold sink and the 4 um PMOS 7% less than the x load. Mc2 then carried 50% more than each Mc1 unit, and a scratch operating point at zero load read VOUT at 1.126 V at tt.

Fix: each copy is two devices of the main length in series. A stack still carries a little more than half of one device, 1.5% for the NMOS and 0.7% for the PMOS at tt (scratch operating points), and the NMOS share varies from 1.2% to 2.1% over the corners. The NMOS stack is drawn 1.2% and the PMOS stack 0.6% narrower, which puts fast_hot near 1.200 V. `signoff sim` of dc without mismatch then reads VOUT from 1.1965 to 1.1982 V at tt, 1.1908 to 1.1935 V at slow_cold and 1.2002 to 1.2029 V at fast_hot over 0 to 20 mA. The rest of the spread is the stacks' variation and the amplifier's drain-voltage offset at 1.5 V (about -2.5 mV at slow_cold).
