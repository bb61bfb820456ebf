# Two-stage margin fell to 40 degrees at 0.1 mA

In a scratch AC run of the core blocks at tt, with N = 20 and N m / K of 6.7, the loop in two-stage mode at 100 pF had 40 degrees at 0.1 mA and 41 to 44 degrees from 0.2 to 1 mA at 20 pF. The pole at mg (Mpd's gm over the gate capacitance of M_MAIN) sat near the crossing because Mpd carried only 1/20 of the main current.

Fix: N = 10 doubles Mpd's current and its gm for the same main current, and N m / K = 4 lowers the share of the loop that passes through that pole. The same scratch run read 45 degrees or more from 0.1 to 20 mA with both loads. With the circuit as built, `signoff sim` of stab reads pm_2st_min_deg of 45.6 and 49.0 degrees at tt (20 and 100 pF) and 44.2 degrees at fast_hot with 20 pF, which is still open.
