# A zero resistor lifted the two-stage loop above unity near 100 MHz

A resistor in series with C_M puts a zero beside the output pole. In FVF mode 15 kohm read pm_0ma_deg 66.6 at fast_hot and 100 pF, but the same resistor in two-stage mode made the loop oscillate at 1 mA, and 2.4 to 3 kohm still read -24.8 degrees at tt and 20 pF, where the sweep from 2 to 11 mA crossed unity a second time at 80 to 125 MHz (`signoff sim` of stab, schematic). Above the zero the loop gain is about gm_c R_z G_p / (w C_L), and in two-stage mode G_p is tens of mS.

Fix: the resistor is split. 2 kohm stays in both modes, with 2 pF across it so that it is shorted above 40 MHz, and 4 kohm more is shorted by a PMOS switch in two-stage mode. The two-stage loop then stays at least 10 dB below unity above 10 MHz at tt and 20 pF (scratch AC runs from 2 to 11 mA), and stab at the three corners read no second crossing.

Three two-stage units take the place of four. With four, pm_below_2st_deg stayed near 49 degrees at fast_hot and 100 pF for any resistor small enough to avoid the peaking. With three it reads 53.2 degrees, and psr_100k_db falls from 24.0 to about 22.5 dB (`signoff sim` of psr at the three corners, an earlier circuit with two units read 22.0 dB).
