# M2 left saturation at slow_cold and 20 mA

The stage-2 NMOS diode was 5 um wide. At slow_cold, 1.5 V and 20 mA it needed 1.35 V of Vgs for the 0.9 mA of M2, which left M2 with 0.1 V across it. The main path's gain collapsed, M_SUB carried 8.9 mA with x at its floor, and a scratch operating point read VOUT at 1.163 V.

Fix: the diode is 20 um and the mirror 80 um wide. The same operating point reads VOUT at 1.185 V, and `signoff sim` of dc at slow_cold reads 0.03 mV/mA with 0.13 V between x and its floor.
