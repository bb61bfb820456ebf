# A large zero resistor slowed M_SUB on a rising load

With 15 kohm in series with C_M in FVF mode, `signoff sim` of step_up at tt read 267 to 284 mV of undershoot, against 254 mV with none (schematic, the earlier load driver). The resistor and the gate capacitance of the devices on x (M_SUB, M2, Ms_sub) delay x behind VOUT while VOUT falls at several mV per ns, so M_SUB's Vsg first shrinks, and MODE rose 4 ns later. A 900 um M_SUB made it worse.

Fix: 6 kohm in FVF mode, which still holds pm_0ma_deg at 54.3 degrees at fast_hot and 100 pF, and M_SUB stays at 600 um. step_up at tt then read 257.9 mV with the earlier driver.
