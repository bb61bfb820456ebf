# Design as built

This note records how the first transistor-level circuit differs from the plan that was reviewed (the plan's block diagram, modes and budgets still hold where nothing is said here). Figures are from schematic runs of `signoff sim` at the named corner, with the blocks as committed.

## Control stage (ldo_fvf)

- Mc1 is four LV PMOS units of 2 um by 4 um at gm/I near 6, not 10. The slew of x against VOUT is I_C / C_M, and for a fixed damping C_M scales with gm_c, so the lower gm/I lets x slew about twice as fast for the same loop.
- C_M is 7.1 pF. With the 25 uA bleed, M_SUB carries about 35 uA at zero load, which keeps the FVF loop near zeta 0.6 at 100 pF with the smaller C_M.
- The replica is a quarter-scale FVF: quarter copies of the fold sink, the x load and the cascode, and a small replica pass device (20 um) that closes its loop, with 0.6 pF from xr to vrep. Mc2 then carries exactly the same fold difference (I_FA - I_F) / 4 as each Mc1 unit, so VOUT does not depend on how well a lone current source matches that difference. Because that difference is a third of I_FA, the copies' mismatch reaches VOUT three times over, so the fold sink copy and the x load copy are each two devices in series at the main devices' length, with four times the area of a single quarter copy.
- The replica amplifier is a single stage: an HV NMOS pair (2 um by 8 um) at 0.25 uA a side, 400 kohm from each source to one shared tail, a wide PMOS mirror (40 um by 8 um), 6.4 pF from o1 to ground and an NMOS follower to vctrl. With one tail its mismatch is common mode. Two separate tails with the resistor between the sources had set about 80% of the VOUT variance (scratch sensitivity run at tt). The loop crosses at 14 to 28 kHz with 85 to 88 degrees (`signoff sim` of stab_replica at each corner). A faster replica loop copies the replica's own supply ripple onto vctrl at 100 kHz and cost 5 to 7 dB of rejection. vctrl carries 8 pF.
- Two-stage units. In two-stage mode an NMOS switch joins four more Mc1 units to the fold, and a second switch joins a sink of I_FA - I_F, so gm_c doubles at the same density and vctrl does not move. The regulator's GBW, and so its rejection at 100 kHz and the slew of x, double in two-stage mode, where G_p is large enough to keep the margin. The switches sit on the drain side, because a head or foot switch kicked nbias and pbias through the gate capacitance of the switched sources. The control current rises from about 8 to 17 uA in two-stage mode.
- The two-stage sink is a mirror of Mc3, a copy of Mc2 at Mc2's gate and source, scaled by four. It follows the fold difference over the corners, where an nbias copy did not, and Mc3 runs in both modes (2.1 uA) so that the sink is ready at the mode change.

## Second stage (ldo_stage2)

- N = 10 (Mpd 250 um), m = 4, K = 12.5 (M2 48 um), so N m / K = 3.2. Mpd carries a tenth of the main current, which keeps the pole at mg above the two-stage crossing. With K = 10 the two-stage loop near 1 mA had 43.9 degrees at fast_hot with 20 pF, and K = 12.5 raised it to 47.3 degrees (both from the whole signoff run). The NMOS mirror is 20 um and 80 um wide so that M2 stays saturated at 2 mA and slow_cold.
- I_off is 144 uA. The main path enters from zero at an M_SUB current of about 0.45 mA, above the rising trip, so M_MAIN is off at both trips and the mode change steps neither pass current. Entering at 0.1 mA gave a 60 mV kick at the rising trip.
- An NMOS on d2, gated by enb, empties the mirror as soon as the mode falls. Without it mg dipped while I_off switched off and the comparator chattered.
- M2's enable switch is on its drain side.

## Mode comparator (ldo_modecmp)

- isns goes into five HV NMOS diode units and is mirrored at a gain of 3 against five PMOS reference units. Three more units, switched by the comparator's own first inverter, raise the reference by 60% in FVF mode.
- Trips at tt: 0.29 mA rising and 0.15 mA falling (from stab). The ratio of the block's trips is 1.66 to 1.69 over the corners.
- FORCE_FVF pulls isns low and FORCE_2ST pulls the detection node low, so FORCE_2ST wins. The force inputs are for test only. With two-stage mode forced at zero load the loop has 27 to 35 degrees at 100 pF, because the two-stage units are meant for loads above the falling trip.

## Bias and quiescent current

- The bleed is 25 uA (was 10). The quiescent current is 72 to 76 uA at 1.8 V over the corners (`signoff sim` of iq at each corner, before K became 12.5), and 73.8 uA at tt in the whole signoff run, against 80 uA. The shared amplifier tail saves 0.5 uA and Mc3 adds 2.1 uA, and `signoff sim` of iq then reads 75.42 uA at tt.

## Operating point

- Newton's method fails in two-stage mode once the comparator drives both the fold switches and stage 2, so ngspice falls back to a transient operating point. signoff/ldo.toml sets that fallback to 300 us, so that the 20 kHz replica loop settles. The default 10 us left VOUT near 0.83 V.
