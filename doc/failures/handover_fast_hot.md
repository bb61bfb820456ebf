# The handover kicks VOUT up at fast_hot

`signoff sim` of handover at fast_hot reads vout_dev_mv 44.1 against 40 (33.6 at tt, 31.3 at slow_cold, schematic). At the rising trip the fold rises 24 mV and x falls 29 mV within 100 ns as the three two-stage units and their sink join, so M_SUB conducts more and VOUT rises from 1.189 to 1.244 V before the loop pulls it back. The main path does not conduct then. The first circuit read 39.3 mV there.

Tried in scratch copies of the fast_hot deck: holding the zero resistor's switch either way (44.1 and 41.6 mV, the second stopped on a timestep), delaying the unit and sink switches through 100 to 200 kohm (44.0 mV, or a stopped run), and a nbias sink in place of the replica copy (43.0 mV). A sink 17% short of the units' current read 37.5 mV, but it steps VOUT by several mV between modes, so it was not kept. Open in signoff/pending.

## Cause and fix

A handover at fast_hot with the inner nodes saved (schematic, I_off at 300 uA, buffered load driver) showed where the kick comes from. When en rises, sink2 jumps from 0 V to the fold's level. xmfa2 leaves triode, and the charge of its 48 um2 gate kicks the mirror's gate c3 up by 46 mV. The sink then overshoots, Mc1 has to carry the difference, and with vctrl held VOUT rises about 40 mV over 400 ns.

Tried in scratch copies of the same deck (`signoff sim signoff/ldo.toml handover --corner fast_hot --schematic`), against 40.8 mV:
- the three units switched at their sources by an LV PMOS on enb, so their drains stay on the fold: 45.0 mV,
- half-size dummy switches against the charge of xmrz and of the two fold switches: 40.7 mV,
- 1 pF of MIM from c3 to ground: 38.8 mV,
- 3 pF from c3 to ground: 34.7 mV.

Fix: 2.9 pF (80 by 24 um) on c3, drawn above the zero-resistor capacitors. With the drawn ldo_fvf, `signoff sim signoff/ldo.toml handover step_up stab --corner fast_hot` read vout_dev_mv 35.0 mV and every stability row held (pm_below_2st 60.8 deg at 100 pF, up from 56.5). The same run read an undershoot of 263.5 mV against 256.4 mV without the capacitor, because the sink's surge had pulled x down early in the load step.
