# Two-stage sink passed the replica's supply ripple to the fold

Once the two-stage sink was mirrored from Mc3, `signoff sim` of psr at slow_cold and 1.5 V read 21.98 dB, against 24.03 dB with the nbias sink. Mc3 copies the replica's fold difference and so its supply ripple as well. VIN ripple in the x load copy moves Mc2's current, and Mc3's with it, and the sink passes four times that into the fold. There it adds to the ripple of the x load itself, because the replica amplifier's loop has no gain at 100 kHz.

A low-pass from vctrl to Mc3's gate (4 Mohm), with its capacitor (4 pF) to vrep so that the gate follows vrep above 10 kHz, read 24.32 dB in a scratch copy. The same copy took 71.8 us to start up at slow_cold and 20 mA, because the filter lagged vctrl by tens of millivolts while vctrl rose. This is open. psr still meets its limit of 20 dB, and the 25 dB stretch goal was missed before as well. A filter that is bypassed until the replica loop has settled, or one with a corner near 40 kHz, are the next candidates.
