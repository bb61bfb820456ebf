# x ran out of headroom at 20 mA

At slow_cold and at ss, 105 C, 1.5 V, x stood only 0.09 to 0.10 V above the fold node at 20 mA, so the cascode Mf left saturation and VOUT fell 3.5 mV between 18 and 20 mA. M_SUB carried 5.1 mA of the 20 mA, because N m / K was 3.2.

Fix: M2 is 72 um (K = 8.3) and the NMOS mirror gain is 5, so N m / K is 6 and M_SUB carries about 3.2 mA. I_off grows to 270 units so that the main path still enters at 0.45 mA of M_SUB, above the rising trip. `signoff sim` of dc at slow_cold then read x_headroom_v 0.207 V, and a scratch operating point at ss, 105 C, 1.5 V and 20 mA read 0.223 V (schematic). A 900 um M_SUB gave 0.240 V but delayed the step response (see zero_resistor_lag).
