# Design as built

This note records how the first transistor-level circuit differs from the plan that was reviewed (the plan's block diagram, modes and budgets still hold where nothing is said here). Figures are from schematic runs of `signoff sim` at the named corner, with the blocks as committed.

## Control stage (ldo_fvf)

- Mc1 is four LV PMOS units of 2 um by 4 um at gm/I near 6, not 10. The slew of x against VOUT is I_C / C_M, and for a fixed damping C_M scales with gm_c, so the lower gm/I lets x slew about twice as fast for the same loop.
- C_M is 7.1 pF from x to VOUT, so every loop crosses the Tian probe. With the 33 uA bleed, M_SUB carries about 43 uA at zero load.
- The fold sink is 22 uA and the x load 12 uA, so I_C is still 10 uA. They were 30 and 20 uA. Because I_C is their difference, both shrank by 8 uA with gm_c and the control loop unchanged, and the 8 uA went to the bleed, where M_SUB's higher idle current brings the rising trip about 8 ns sooner on a step (note on the undershoot's margin). The fold cascode shrank with I_F, to 12 um, so that x keeps 0.2 V above the fold at 20 mA.
- A zero resistor in series with C_M holds the margin at light load. It is 4 kohm in FVF mode, where its zero sits beside the output pole. A PMOS switch leaves 2 kohm in two-stage mode, because there the pass devices' gm of tens of mS would lift the loop above unity near 100 MHz, and 2 pF across that part shorts it above 40 MHz. The lowest margins in the CI run at 81d6a6e are 55.1 degrees at 0 mA and 63.3 degrees at 0.9 I_dn in two-stage mode (fast_hot, 100 pF). A larger resistor delays x behind VOUT through the gate capacitance on x and costs undershoot: in the first 60 ns of a load step, before the mode changes, x follows VOUT only through C_M, and 6 kohm read 5 mV more undershoot at ss, 105 C and 1.5 V for 3 degrees more margin at zero load (note on supply rejection when hot).
- The replica is a quarter-scale FVF: quarter copies of the fold sink, the x load and the cascode, and a small replica pass device (20 um) that closes its loop, with 0.6 pF from xr to vrep. Mc2 then carries exactly the same fold difference (I_FA - I_F) / 4 as each Mc1 unit, so VOUT does not depend on how well a lone current source matches that difference. Because that difference is a third of I_FA, the copies' mismatch reaches VOUT three times over, so the fold sink copy and the x load copy are each two devices in series at the main devices' length, with four times the area of a single quarter copy.
- The replica amplifier is a single stage: an HV NMOS pair (2 um by 8 um) at 0.25 uA a side, 400 kohm from each source to one shared tail, a wide PMOS mirror (40 um by 8 um), 6.4 pF from o1 to ground and an NMOS follower to vctrl. With one tail its mismatch is common mode. Two separate tails with the resistor between the sources had set about 80% of the VOUT variance (scratch sensitivity run at tt). The loop crosses at 14 to 28 kHz with 85 to 88 degrees (`signoff sim` of stab_replica at each corner). A faster replica loop copies the replica's own supply ripple onto vctrl at 100 kHz and cost 5 to 7 dB of rejection. vctrl carries 8 pF.
- Two-stage units. In two-stage mode four small LV PMOS switches, driven between 0 and VSNS by an HV inverter of en, join the sources of three more Mc1 units to VSNS, and an NMOS switch joins a sink of three quarters of I_FA - I_F, so gm_c rises by 1.75 at the same density and vctrl does not move. The regulator's GBW, and so its rejection at 100 kHz and the slew of x, rise with it. Four units held only about 49 degrees at 0.9 I_dn in two-stage mode at fast_hot and 100 pF, and three cost about 2.5 dB of rejection (21.4 dB at slow_cold in the whole signoff run). The sink's switch sits on its drain side, because a foot switch kicked nbias through the gate capacitance of the switched devices. The units' switches sit on their sources, so the units' drains stay on the fold: with a drain switch they floated up to VSNS in FVF mode and dumped that charge into the fold at the mode change, which lifted x and VOUT fell (see the note on the handover with mismatch). Their gates hang on vctrl, which 8 pF holds. The control current rises from about 8 to 14 uA in two-stage mode.
- The two-stage sink is a mirror of Mc3, a copy of Mc2 at Mc2's gate and source, scaled by three. It follows the fold difference over the corners, where an nbias copy did not, and Mc3 runs in both modes (2.1 uA) so that the sink is ready at the mode change. Its gate c3 carries 2.9 pF of MIM to ground. When sink2 joins the fold, xmfa2 leaves triode and its gate charge kicked c3 up, so the sink overshot and VOUT rose about 40 mV at fast_hot. With the capacitor, `signoff sim signoff/ldo.toml handover --corner fast_hot` reads 35.0 mV with the drawn ldo_fvf (40.8 mV on the schematic without it).

## Second stage (ldo_stage2)

- N = 10 (Mpd 250 um), m = 5, K = 8.3 (M2 72 um), so N m / K = 6 and M_SUB carries about 3.2 mA of 20 mA. That keeps x 0.208 V above the fold node at 20 mA at slow_cold (dc in the whole signoff run), where N m / K = 3.2 left 0.10 V. Mpd carries a tenth of the main current, which keeps the pole at mg above the two-stage crossing. The NMOS mirror is 20 um and 100 um wide.
- I_off is 300 uA. The main path enters from zero at an M_SUB current of 0.38 to 0.46 mA over the corners and crossings (blk_stage2.entry_sub_ma in the crossings note), above the rising trip, so M_MAIN is off at both trips and the mode change steps neither pass current. Entering at 0.1 mA gave a 60 mV kick at the rising trip.
- An NMOS on d2, gated by enb, empties the mirror as soon as the mode falls. Without it mg dipped while I_off switched off and the comparator chattered.
- M2's enable switch is on its drain side.

## Mode comparator (ldo_modecmp)

- isns is mirrored at a gain of 5 in both modes (NMOS units of 1 um by 0.6 um) against ten PMOS reference units plus five switched hysteresis units of 0.5 um by 0.5 um, so the hysteresis ratio depends on PMOS matching alone (see the note on the comparator's mismatch). The units copy a local diode of four such units fed 3.63 uA from nbias, so that the trips follow IBIAS at every corner rather than the short units' match to the long pbias diode. Four diode units rather than two take the trips' sigma from 0.49 to 0.36 uA at slow_cold. The rising decision takes 8.77 to 9.32 ns at the sign-off corners and 9.74 ns at ss_hot_low on the drawn block (CI run at 81d6a6e).
- The block's trips are 2.52 to 2.79 uA rising and 1.65 to 1.86 uA falling at the sign-off corners, with a ratio of 1.50 to 1.53. Over 30 mismatch samples a corner and crossing they stay within 1.88 to 3.40 uA and 1.23 to 2.33 uA, with the ratio at 1.457 or more; the falling trip's worst sample (1.231 uA at tt) lies 2.6% above its limit. The block draws 4.5 to 5.1 uA in FVF mode and 12.5 to 14.0 uA in two-stage mode (CI run at 81d6a6e).
- MODE comes from an HV inverter supplied by VOUT, so it swings to 1.2 V for the domain that reads it.
- FORCE_FVF pulls isns low and FORCE_2ST pulls the detection node low, so FORCE_2ST wins. The force inputs are for test only. With two-stage mode forced at zero load the loop has 45.7 to 55.8 degrees at 100 pF (stab: pm_0ma_2st_deg, CI run at 81d6a6e), because the two-stage units are meant for loads above the falling trip.

## Bias and quiescent current

- The NMOS units of every block take their gate from the input diode at IBIAS itself, which the blocks call nbias. A copy through pbias and a PMOS mirror from VIN carried about 2% of the supply ripple at 100 kHz, because pbias lags VIN there, and the fold sink passed it into x; supply rejection then read 17.6 dB at ss, 105 C and 1.5 V (note on supply rejection when hot).
- pbias carries about 0.87 pF of MIM to ground, so that it lags VIN at 100 kHz and the x load pushes into x the current that C_M needs to carry x along with VIN's ripple. The injected current scales with that capacitor and the x load's gm over the pbias diode's, against C_M, a ratio of units and capacitors that holds over the corners. Supply rejection reads 35.95 to 43.44 dB at the sign-off corners at 1.5 V, 35.16 dB at worst on the drawn top level, and 36.03 and 37.65 dB with slow and typical transistors at 105 C (CI run at 81d6a6e).
- I_off copies a diode of its own in ldo_stage2 (one pbias-sized unit fed 1 uA by one nbias unit), not pbias. When the load falls through the main path's exit, mg rises to VIN and the 300 units of I_off leave saturation; on pbias their channel charge would move the x load with them.
- The bleed was 25 uA (first 10) and is now 33 uA, paid for by the smaller fold and x load. The quiescent current is 72 to 76 uA at 1.8 V over the corners (`signoff sim` of iq at each corner, before K became 12.5), and 73.8 uA at tt in the whole signoff run, against 80 uA. The shared amplifier tail saves 0.5 uA and Mc3 adds 2.1 uA. Without the PMOS copy of nbias (2 uA), with the comparator's feed at 3.63 units and I_off's diode at 1 uA, iq reads 77.9 uA at tt (CI run at 81d6a6e).

## Power-up

- ldo_bias makes a bias-good, bgood, that is low until half a pbias unit outpulls a weak always-on pull-down (0.09 to 0.26 uA). While it is low, HV PMOS switches hold x, mg and the replica's gate xr at VIN and the comparator's det at VIN, so the regulator neither charges VOUT toward VIN during a fast VIN ramp nor powers up in two-stage mode, and with IBIAS missing VOUT stays low (notes on the power-up overvoltage and the thin-oxide switches). 0.2 pF keeps bgood low against the PMOS gates over VIN's wells during a ramp.
- While bgood is low, o1 is preset to VREF, within about 0.15 V of where it settles, so the replica loop starts near its final state instead of slewing 6.4 pF at 0.5 uA.
- The stress bench runs VIN ramps of 1 and 10 us, VREF held low for 50 us and IBIAS missing, and prints the largest voltage across any pair of terminals of every sg13_lv device in the simulated netlist.

## Routes between the blocks

- cir/ldo_routes.sp puts the route capacitance of the drawn top level on x, mg, isns, en, enb, bgood and the bias nets (make route-loads: the extracted top level less the blocks' own extractions). cir/ldo.sp and the benches that wire the blocks themselves (step_up, stab_replica) instantiate it.

## Operating point

- Newton's method fails in two-stage mode once the comparator drives both the fold switches and stage 2, so ngspice falls back to a transient operating point. signoff/ldo.toml sets that fallback to 300 us, so that the 20 kHz replica loop settles, at 100 ns steps (see the note on the solver at the trips and the note on stab's transient fallback). The default 10 us left VOUT near 0.83 V.
- The fallback is a power-up from zero, and since bgood holds the pass gates through power-up it stopped on a timestep too small at one stab point or another (at 1 mA at slow_cold and 20 pF, at 20 mA at fast_hot and 20 pF, at 1.1 I_up at tt and 100 pF, in scratch runs at 100, 150, 200 and 300 ns steps). stab now holds every point's mode with a force input, the mode that the trips give at the load where the point is a free one, and its operating points converge by gmin stepping.
- stab starts every operating point from the levels of the point before it, copied into a .nodeset on 50 nets, and its first from the zero-load FVF levels of the three sign-off corners, told apart by vdd. Its points then converge in a few Newton iterations, and a stab run takes 1.5 to 4 minutes instead of up to 40. The trip sweeps still cross the comparator's latch, where Newton fails and the solver falls back to gmin stepping or the transient (note on stab's transient fallback).

## Drawn regulator

- All five blocks are drawn, each by its own KLayout script, and the top level places them around one channel of routes (layout/ldo.py). The whole regulator is 181.1 x 382.7 um.
- signoff/ldo.toml simulates the blocks as extracted, one by one, with the route capacitance of the drawn top level. signoff/ldo_top.toml checks DRC and LVS of the whole regulator and runs stab, the 1 us step, the handover, psr and stress on its extraction. The two agree within 1 mV of undershoot and 0.4 deg of margin, and the drawn top level loses 0.8 dB of supply rejection (35.16 against 35.95 dB at fast_hot, CI run at 81d6a6e).
