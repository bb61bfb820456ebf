# The replica loop passed its own supply ripple to vctrl

The quarter-scale replica FVF has the same supply sensitivity as the main loop. While the replica amplifier's loop still had gain at 100 kHz, it moved vctrl to cancel the replica's ripple and so wrote it onto Mc1's gate. A scratch AC run at tt, 10 mA and 1.5 V read vctrl ripple 11 dB below VIN and 9 dB of rejection. The same run with vctrl held by an ideal source read 22.6 dB.

Fix: the replica amplifier is one degenerated stage with 8 pF at its output, so its loop crosses near 20 kHz with 86 to 89 degrees (stab_replica, three corners). vctrl ripple fell to 43 dB below VIN in the same scratch run.
