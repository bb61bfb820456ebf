# The Tian probe missed the Miller loop

C_M ran from x to VSNS, which is also the source of Mc1, so the loop VSNS, Mc1, fold, x, C_M closed on VSNS's side of the probe. The return ratio then had a pair of right-half-plane poles, and the margin code folded its phase by 360 degrees to read a margin. With C_M moved to VOUT the probe cuts every loop, and `signoff sim` of stab at fast_hot read pm_0ma_deg 44.8 and pm_below_2st_deg 42.3 at 100 pF (schematic), against 46.6 and 50.0 folded.

Fix: C_M lands on VOUT, and a zero resistor in series with it lifts both margins (see two_stage_peaking and zero_resistor_lag). The margin code no longer folds the phase, and a return ratio whose phase rises more than 90 degrees above its low-frequency value fails. `signoff sim` of stab at the three corners then read at least 53.2 degrees at every point (pm_below_2st_deg at fast_hot and 100 pF).
