# C_M on the fold node oscillated in two-stage mode

As an alternative to a zero resistor, C_M was returned from VOUT to the fold node, the source of the cascode Mf. Scratch AC runs at fast_hot read 76.5 degrees at 0 mA and 68.9 degrees at 0.9 I_dn in two-stage mode, but the operating points at 1 and 2 mA in two-stage mode never settled, and `signoff sim` of step_up at tt showed VOUT swinging from 0.68 to 1.53 V after the mode change (549 mV of undershoot, schematic). 

Fix: C_M stays between x and VOUT, with the switched zero resistor instead.
