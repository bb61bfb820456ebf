# Two-stage margin fell to 40 degrees at 0.1 mA

In a scratch AC run of the core blocks at tt, with N = 20 and N m / K of 6.7, the loop in two-stage mode at 100 pF had 40 degrees at 0.1 mA and 41 to 44 degrees from 0.2 to 1 mA at 20 pF. The pole at mg (Mpd's gm over the gate capacitance of M_MAIN) sat near the crossing because Mpd carried only 1/20 of the main current.

Fix: N = 10 doubles Mpd's current and its gm for the same main current, and N m / K = 4 lowers the share of the loop that passes through that pole. The same scratch run read 45 degrees or more from 0.1 to 20 mA with both loads. With N m / K = 4 in the whole circuit, `signoff run` read pm_2st_min_deg of 44.0 degrees at fast_hot with 20 pF. K = 12.5 (N m / K = 3.2) raised it to 47.5 degrees in the whole signoff run.
