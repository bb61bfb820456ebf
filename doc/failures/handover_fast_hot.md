# The handover kicks VOUT up at fast_hot

`signoff sim` of handover at fast_hot reads vout_dev_mv 44.1 against 40 (33.6 at tt, 31.3 at slow_cold, schematic). At the rising trip the fold rises 24 mV and x falls 29 mV within 100 ns as the three two-stage units and their sink join, so M_SUB conducts more and VOUT rises from 1.189 to 1.244 V before the loop pulls it back. The main path does not conduct then. The first circuit read 39.3 mV there.

Tried in scratch copies of the fast_hot deck: holding the zero resistor's switch either way (44.1 and 41.6 mV, the second stopped on a timestep), delaying the unit and sink switches through 100 to 200 kohm (44.0 mV, or a stopped run), and a nbias sink in place of the replica copy (43.0 mV). A sink 17% short of the units' current read 37.5 mV, but it steps VOUT by several mV between modes, so it was not kept. Open in signoff/pending.
