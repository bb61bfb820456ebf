Design review
=============

The regulator's plan was reviewed before any circuit was drawn. The circuit as built departs from it where the note Design as built says so, and the fixes below name the plan's values. Each finding was shown with a concrete failing case, worked by hand or in a small behavioural integration at the worst corner, and the plan was then fixed. No limit was eased.

Severity is high where a binding row or the function fails, medium where a row is at risk, and low otherwise. Figures are named as the benches print them (bench: figure). Where the covering figure can only come from a later layout or corner run, the open item that tracks it in ``signoff/pending`` is named.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * -
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The stability rows need FVF mode at 1.1 I_up and two-stage mode at 0.9 I_dn, where the comparator has only one DC state. A ``.nodeset`` only seeds Newton, so the AC run would measure the other mode, or a transient operating point, with no error.
     - high
     - Force inputs FORCE_2ST and FORCE_FVF on ldo_modecmp, brought out as top-level pins and tied to GND in use. The stab bench finds the trips with both low and prints a figure only when MODE reads the intended level.
     - stab: pm_above_fvf_deg and pm_below_2st_deg at 20 and 100 pF, each behind its MODE check
   * - R2
     - A 1 uA keeper times N = 50 to 100 idles M_MAIN at 50 to 100 uA, above the 35 uA that the output can sink at zero load. M_SUB cuts off and VOUT rises toward VIN. Even an idle of half the zero-load current drops r to about 4.3 and the margin to about 44 deg at 100 pF.
     - high
     - Main idle at most 10% of I_C + I_bleed at every corner with mismatch, from a keeper of tens of nA. r is taken from M_SUB's own current, with C_M about 22 pF.
     - dc: vout_max_v at 0 mA and fast_hot (row vout_high); stab: pm_0ma_deg at 100 pF; iq: main idle current (printed)
   * - R3
     - At a fixed x, switching in the main path multiplies the pass current by 1 + N m / K within tens of ns. VOUT rises 60 to 180 mV while M_SUB is cut back, and dips 30 to 140 mV when the main path drops out on a falling load. The function rows allow 40 mV.
     - high
     - An offset current I_off at mg, so M_MAIN conducts only once m I_M2 exceeds it and enters and leaves from zero current. A current-limited enable ramp is the fallback.
     - handover: vout_dev_mv and switches at tt (rows function_tt and function_switches_tt)
   * - R4
     - With a unity-gain mirror M_SUB must carry 3.3 to 10 mA of 20 mA. At slow_cold and 1.5 V, x bottoms out near 0.35 V and a 0.3 to 0.5 mm M_SUB gives only 2 to 5 mA, so x pins, the gain collapses and VOUT falls to 0.64 to 1.10 V.
     - high
     - Mirror gain m of 4 to 6 with N m / K of at least 8, which leaves M_SUB 2.2 to 2.5 mA. M_SUB is sized for that share with a factor of two.
     - dc at slow_cold: vout_min_v (row vout_low) and load_reg_mv_per_ma; x's distance from its floor at 20 mA (printed)
   * - R5
     - Until M_MAIN conducts, C_M holds x to VOUT, so VOUT dips by the whole rise in M_SUB's Vsg. With a trip at 0.5 to 1 mA and 70 ns to conduction that is 330 to 430 mV at tt and up to 485 mV at fast_hot.
     - high
     - I_up of 0.2 to 0.3 mA, at most 20 ns from the trip to M_MAIN conducting, and a two-stage unity-gain frequency near 7 MHz. At fast_hot the budget is at most 120 mV for the FVF dip and 100 mV for tracking.
     - step_up: undershoot_mv at every corner, with the trip-to-conduction time (printed). The extracted figure waits for layout_core.
   * - R6
     - The 20 to 0 mA step overshoots 335 to 690 mV. With mg pulled up by Mpd alone, M_MAIN delivers 28 pC while it turns off (285 mV on 100 pF at N = 100), and x rises against VOUT only at I_F / C_M.
     - high
     - I_off of 20 to 40 uA turns M_MAIN off within 50 ns. I_F of 20 uA moves x at about 1 V/us. M_SUB's full-load share stays near 2 mA (R4).
     - step_down: overshoot_mv and settle_us at every corner. The extracted figures wait for layout_core.
   * - R7
     - With M2 at M_SUB / K and a unity-gain mirror, stage 2 sinks only I_up / K (10 to 50 uA) at the trip, so the 4.8 pC swing of mg takes 100 to 480 ns instead of 40 ns.
     - high
     - The mirror gain m of R4, so that stage 2 sinks at least 120 uA once x falls.
     - step_up: trip-to-conduction time (printed) and undershoot_mv
   * - R8
     - The quiescent budget left out the copy of the fold that sets Mc2's drain to Mc1's level. With it the total is about 71 uA.
     - medium
     - The replica leg and its fold copy run at a quarter of Mc1's size and current, at the same density. The budget is now 60 uA.
     - iq: iq_ua at tt and 1.8 V (row iq)
   * - R9
     - At Ks = 1000, Ms_sub would be 0.3 to 0.5 um wide with a current sigma of 8 to 16%. A 1 mA trip moves to 1.8 mA at 3 sigma, and the margin against chatter at the handover is about 5% of a 50% band.
     - medium
     - Ks about 100 (Ms_sub 3 to 5 um, Ms_main about 25 um), and a hysteresis band of at least twice the 3 sigma skew between the two sense ratios.
     - handover: switches; stab trip currents over 30 mismatch samples (``make mismatch-trips``), run and recorded outside CI
   * - R10
     - With M_SUB at 12.5 uA, r falls to 4.2 to 4.5, zeta to 0.43 and the margin to 47 deg before extraction. Restoring zeta 0.6 at that r would need 34 pF of C_M (23,000 um2 of MIM).
     - medium
     - Folded into R2. With the main idle at most 10%, C_M of about 22 pF is enough, and its MIM area is budgeted over the blocks.
     - stab: pm_0ma_deg at 100 pF at every corner. The extracted figure waits for layout_core.
   * - R11
     - One name stood for both the replica source node and the sense device on mg, so one label in a hand-written deck would short them.
     - low
     - The replica node is vrep and the sense devices are Ms_sub and Ms_main.
     - No test needed.
   * - R12
     - The dc bench's 90 mismatch runs as transients would take about 180 CPU-minutes alone.
     - low
     - dc is a ``.dc`` sweep of the load up and back down, which keeps the whole run near 100 CPU-minutes.
     - The CI wall time, printed at the end of ``.ci/run``

Second reading
--------------

A second reading of the fixed plan found four more cases. Each was checked with the shortest run that shows it, on the circuit as built. Figures are from ``signoff sim`` of the named bench on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * -
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - S1
     - Near 1 mA in two-stage mode, with N m / K of 8 or more, the path through mg lags by up to 53 degrees and the loop loses margin between the load points that the stability rows sample.
     - high
     - Held for the plan. A scratch run with N m / K of 6.7 and N = 20 read 40 to 44 degrees from 0.1 to 1 mA. Fixed with N = 10, which doubles Mpd's share of the main current, and N m / K = 3.2. pm_2st_min_deg reads 49.3 and 51.3 degrees at tt (20 and 100 pF), 52.1 and 54.0 at slow_cold and 47.5 and 50.0 at fast_hot. With N m / K = 4 it had read 44.0 degrees at fast_hot with 20 pF.
     - stab: pm_2st_min_deg, the lowest two-stage margin over ten loads from 0.9 I_dn to 20 mA (own row pm_2st_min)
   * - S2
     - The regulator is never drawn as a top level, so the wiring between the blocks (x, mg, VIN and VOUT at 20 mA, VSNS) is never checked or extracted.
     - high
     - Not built yet. The drawn top level, with its own DRC, LVS and every extracted row, is part of layout_rest in signoff/pending.
     - Later: layout_rest
   * - S3
     - The pass current that the comparator senses includes the control current and the bleed. If the control current is raised in two-stage mode and a sense ratio reads high, two-stage mode can hold at zero load after a burst.
     - medium
     - Already handled by margin. The control current does rise in two-stage mode (about 8 to 17 uA), so the sensed current at zero load is about 42 uA against a falling trip of 0.13 to 0.19 mA. A sense ratio 40% high still reads 59 uA. handover ends in FVF mode at all three corners. The handover has not been run with mismatch samples.
     - handover: mode_end and switches at every corner
   * - S4
     - FORCE_2ST can hold two-stage mode at zero load, where the doubled gm_c leaves too little damping.
     - high
     - Held. pm_0ma_2st_deg reads 27 to 35 degrees at 100 pF over the corners. Fixed by making both force inputs test only: the ports table says so, and the pre-enable use is withdrawn. The figure is still printed and has no row.
     - stab: pm_0ma_2st_deg (printed)

Review of the design as built
-----------------------------

The first circuit changed the plan (the note Design as built lists how), so the changed plan was reviewed again in the same way. Two reviewers who had no part in it read the specification, the plan, the first review and that note. They worked by hand and with small behavioural or kit-level decks of their own, and did not see the circuit. Each case was then checked against the schematic with ``signoff sim`` (or a scratch operating point where named).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * -
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - A1
     - N m / K of 4 (3.2 as built) leaves M_SUB 4.4 to 7.5 mA of 20 mA. At slow_cold and 1.5 V, x would need 0.20 to 0.33 V, below the plan's floor, and a behavioural loop gave VOUT of 1.083 V at 20 mA.
     - high
     - Not held on the schematic. The stage-2 mirror was widened (see the note on M2 leaving saturation), and dc at slow_cold reads 1.191 V at 20 mA, 0.008 mV/mA and 0.10 V between x and its floor. The extracted figure waits for layout_core.
     - dc at slow_cold: vout_min_v, load_reg_mv_per_ma and x_headroom_v (printed)
   * - A2
     - The nine-unit sink of the two-stage units does not follow I_FA - I_F over corners, so VOUT steps between modes by up to 10 mV against the 5 mV budget, and load regulation suffers at fast_hot.
     - medium
     - Held. Scratch operating points at 0.2 mA with each force input, on the circuit before K became 12.5, read steps of -2.0 mV at tt, +3.6 mV at slow_cold and -7.8 mV at fast_hot. They were not repeated on the final circuit, where the whole signoff run reads 0.538 mV/mA at fast_hot. Open in signoff/pending. Deriving the sink from a copy of Mc2 at vrep would track it and is not built.
     - dc: load_reg_mv_per_ma at every corner (row load_regulation)
   * - A3
     - The DC budget at 3 sigma no longer closes. I_C is a difference of the fold sink and the x load, Mc1 runs at gm/I near 6, and the quarter-scale replica copies are small, so 1% of copy mismatch costs 4 to 6 mV. With the amplifier pair and its tails the sum reaches about 41 mV.
     - high
     - Held. In the whole signoff run, dc over 30 samples reads a mean less 3 sigma of 1.103 V and a mean plus 3 sigma of 1.280 V at slow_cold (sigma 29 mV), and 1.133 V and 1.255 V at tt. Doubling W and L of the fold and x-load families moved the mode step to 1.45 mV/mA and was not kept. Open in signoff/pending.
     - dc with 30 samples at each corner (rows vout_low and vout_high)
   * - A4
     - The late entry of the main path (at an M_SUB current of about 0.45 mA) costs 20 to 25 mV of undershoot, and a behavioural loop left about 26 mV of margin before extraction.
     - medium
     - Held. In the whole signoff run, step_up reads 254 mV at tt, 236 mV at slow_cold and 276 mV at fast_hot. On an earlier circuit, ``signoff sim`` with an entry at 0.1 mA read 243 mV at tt but broke the handover (60 mV kick). Open in signoff/pending.
     - step_up: undershoot_mv and trip_to_main_ns at every corner
   * - A5
     - The handover's margin is set by the dip at the start of the ramp in FVF mode, about a / (w_u^2 C_L) = 24 mV for 0.2 mA/us.
     - medium
     - Held in part. In the whole signoff run, handover reads 33.4 mV at tt, 33.8 mV at slow_cold and 39.3 mV at fast_hot against 40 mV, with exactly two switches. The bench does not report the ramp-start dip on its own.
     - handover: vout_dev_mv and switches at every corner
   * - A6
     - Start-up waits for the 20 kHz replica loop. o1 slews at 1 uA into 8 pF, about 0.125 V/us, and then settles with an 8 us time constant.
     - medium
     - Held in part. In the whole signoff run, startup reads 31 us at tt, 44 us at slow_cold and 19 us at fast_hot against 50 us, so slow_cold has 6 us of margin.
     - startup: settle_us at every corner

The reviewers also checked the zero-load case after a burst (the sensed current would have to read 64% high to hold two-stage mode), the supply rejection at 100 kHz (about 28 dB by hand), the quiescent current and the FVF margin at zero load, and could show no fault there.

Review of the first circuit
---------------------------

The landed schematic was read again, with the waveforms of the whole sign-off run and short ``signoff sim`` runs at tt, fast_hot and ss, 105 C, 1.5 V. Figures in the fix column come from the whole ``signoff run`` of signoff/ldo.toml on the schematic after the fixes, unless another run is named. Figures marked extracted come from runs with ldo_fvf and ldo_pass drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * -
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - C_M ran from x to VSNS, Mc1's source, so one loop closed on VSNS's side of the Tian probe and the return ratio had right-half-plane poles. The margin code folded the phase by 360 degrees. With C_M on VOUT, fast_hot at 100 pF read 44.8 deg at 0 mA and 42.3 deg at 0.9 I_dn in two-stage mode.
     - high
     - Fixed. C_M lands on VOUT through a zero resistor (6 kohm in FVF mode, 2 kohm with 2 pF across it in two-stage mode), and three two-stage units replace four. The margin code refuses a phase that rises more than 90 degrees above its low-frequency value. Lowest margins on the schematic: 54.7 deg at 0 mA and 56.5 deg at 0.9 I_dn in two-stage mode (fast_hot, 100 pF). Extracted, the whole signoff run at 5609256 reads 54.7 deg at 0 mA and 58.9 deg as the lowest two-stage margin (fast_hot, 100 pF).
     - stab: every point at every corner, 20 and 100 pF
   * - B2
     - The replica amplifier's two tails, 800 kohm apart, set about 80% of the VOUT variance (sigma 12 to 29 mV).
     - high
     - Fixed. One tail with 400 kohm from each source, replica copies of four times the area, a longer amplifier mirror. The dc bench holds each mode over its own range, because sweeps through the hysteresis stopped in some samples (note on the solver at the trips). Extracted, the whole signoff run at 5609256 reads vout_low 1.1768 V at slow_cold and vout_high 1.2178 V at fast_hot, at 3 sigma of 30 samples.
     - dc with 30 samples at every corner (rows vout_low and vout_high)
   * - B3
     - The undershoot is the latency of the mode change: at tt M_MAIN carried 1.25 mA only 47 ns after the load crossed the rising trip.
     - high
     - Fixed. The comparator decides in 8.4 to 8.7 ns (was 13), stage 2 turns on faster (N m / K of 6), and the load driver no longer steps. On the schematic step_up read 231.5 mV at tt, 206.0 mV at slow_cold and 254.6 mV at fast_hot. Extracted, the whole signoff run at 6d93ff6 read 267.2 mV at fast_hot. Switching the two-stage units at their sources, so that their floating drains no longer lift x at the mode change, was the fifth attempt: extracted, the whole signoff run at 5609256 reads 248.6 mV at fast_hot, 234.1 mV at tt and 204.6 mV at slow_cold, with 42.2 ns from the load crossing the trip to MODE and 53.3 ns to M_MAIN carrying 1 mA (note on the undershoot), 1.4 mV inside the limit.
     - step_up at every corner: undershoot_mv, load_trip_to_main_ns and trip_to_main_ns
   * - B4
     - The step driver's gate started at 0 V, so the load stayed at zero for 30 ns and then jumped 0.75 mA in 9 ns.
     - medium
     - Fixed. A standing 50 nA in the reference holds the gate just below conduction (0.5 to 0.6 uA of load, printed as load_start_ua). step_up reads edge_ns 799 and slope_ma_per_us 20.2 at every corner. The first 1% of the edge still lags the reference by 7 to 15 ns (see the note on the load driver).
     - edge_ns and slope_ma_per_us printed by step_up, step_up_fast, step_down and handover
   * - B5
     - x stood only 0.089 V above the fold at 20 mA at ss, 105 C, 1.5 V, and 0.099 V at slow_cold.
     - high
     - Fixed on the schematic corners. N m / K is 6 (M2 at K = 8.3, mirror gain 5), so M_SUB carries about 3.2 mA of 20 mA. x_headroom_v reads 0.208 V at slow_cold (0.193 V in the lowest mismatch sample), and a scratch operating point at ss, 105 C, 1.5 V read 0.223 V. At the crossings, ``signoff sim`` of benches/regulator_crossings.toml dc at 6d93ff6 reads 0.232 V at ss_hot_low and 0.215 V at ss_bcs, the lowest (doc/crossings.md).
     - dc: x_headroom_v at every corner and at the crossings
   * - B6
     - handover read 44.7 mV at ss, 105 C, 1.5 V, its low point in FVF mode at the ramp's start.
     - high
     - Fixed. The load driver's output gate hangs on a buffer, so the load follows the slow ramp from its start, and 2.9 pF on the two-stage sink mirror's gate stops the kick at the rising trip (notes on the load driver and on the handover at fast_hot). Extracted, the whole signoff run at 5609256 reads at most 32.1 mV (fast_hot) and two switches at every corner, and at the crossings see doc/crossings.md. The handover at tt had stopped on a timestep too small at the falling trip in the CI run of c7c1f0a; the solver's shunt and gmin mend it (note on the solver at the trips). Over 10 mismatch samples at tt, ``make mismatch-handover`` at 6d93ff6 read 40.3 to 43.2 mV in three samples, because each sample's DC offset adds to the dip; with the units switched at their sources (5609256) and the bench at 10 ns steps, all ten read at most 31.7 mV, so function_mismatch is met (doc/handover_mismatch.md).
     - handover at every corner and at the crossings
   * - B7
     - The nine-unit sink of the two-stage units did not follow I_FA - I_F, so load_regulation read 0.538 mV/mA at fast_hot.
     - medium
     - Fixed. The sink is a mirror of a copy of Mc2, so it tracks the fold difference. load_reg_mv_per_ma reads 0.044 mV/mA at tt, 0.033 at slow_cold and 0.021 at fast_hot. Extracted, the whole signoff run at 5609256 reads at most 0.049 mV/mA (slow_cold), and the crossings at most 0.169 mV/mA (ss_hot_low).
     - dc at every corner (row load_regulation)
   * - B8
     - ldo_pass holds 0 V sources and ldo_fvf holds the replica loop's probe, which LVS refuses.
     - medium
     - Fixed. The replica amplifier's output vamp and vctrl are two pins of ldo_fvf, joined in cir/ldo.sp, and stab_replica builds the regulator from its blocks with the probe between them. M_MAIN's drain is a pin of its own (VMAIN), joined to VOUT in cir/ldo.sp, so step_up reads its current through a 0 V source in the bench. Both drawn blocks pass LVS in their own configurations, and the whole signoff run reads pm_replica 85.3 deg at fast_hot on the extracted ldo_fvf.
     - lvs of each drawn block, stab_replica on the extracted ldo_fvf
   * - B9
     - MODE swung to VIN and overdrove the 1.2 V domain that reads it.
     - low
     - Fixed. MODE comes from an inverter supplied by VOUT. handover reads mode_high_v 1.23 V at tt (``signoff sim`` of handover), and the ports table says so.
     - ports table; mode_high_v printed by handover and blk_modecmp

Review of the corners and the core
----------------------------------

Held on the design with ldo_fvf and ldo_pass drawn and extracted, after a clean-clone CI run. The netlists, the step waveforms at fast_hot and the crossings note were read, and short ``signoff sim`` decks were run on the extracted core with start-up ramps of 1 to 10 us, VREF held low for 50 us, IBIAS missing and route capacitance added between the blocks. Figures below are from the CI run at 8caf739 (``.ci/run``, every configuration) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * -
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The two-stage units' LV PMOS source switches had their gates on enb, at VIN in FVF mode. With a 1 us VIN ramp at fast_hot their gate-to-drain voltage reached 1.79 V, over the kit's 1.6 V for sg13_lv devices.
     - high
     - Fixed. An HV inverter of en on VSNS drives the switches' gates between 0 and VSNS, and xmhr holds the replica's gate at VIN until the bias is present, because without it vrep rose to 1.6 V and lifted the LV sink's gate (note on the thin-oxide switches). lv_stress_max_v reads at most 1.131 V (fast_hot), against 1.788 V before the repair.
     - stress at every corner (own row lv_stress, at most 1.6 V)
   * - C2
     - VOUT peaked at 1.66 V with a 1 us VIN ramp at fast_hot and at 1.67 V with IBIAS missing, because the regulator powered up in two-stage mode with x and mg trailing VIN.
     - high
     - Fixed. bgood from ldo_bias holds x, mg and xr at VIN and the comparator in FVF mode until half a pbias unit outpulls a weak pull-down, and o1 is preset to VREF meanwhile, so the 1 us ramp settles in time at slow_cold (note on the power-up overvoltage). The startup bench ramps VIN in 1 us and 10 us at 0 and 20 mA: settle_us at most 28.5 us (slow_cold) and peak_mv at most 42.8 mV (fast_hot). With IBIAS missing VOUT peaks at 0.479 V (fast_hot), against 1.668 V before.
     - startup at every corner (rows startup_time and startup_peak over all four cases); stress (own row vout_peak_no_ibias, at most 1.32 V)
   * - C3
     - The undershoot had 1.4 mV of margin at fast_hot, and estimated routes between the blocks would take it to about 252.7 mV.
     - medium
     - Fixed. cir/ldo_routes.sp carries the route estimates in cir/ldo.sp and in step_up and stab_replica. The fold and the x load shrank by 8 uA each with I_C unchanged, and the 8 uA went to the bleed, so M_SUB idles at about 43 uA and reaches the rising trip sooner (note on the undershoot's margin, three recorded attempts). step_up reads 234.0 mV at fast_hot, 213.3 mV at tt and 188.1 mV at slow_cold with the route loads, and the load crosses the trip 50.6 ns before M_MAIN carries 1 mA at fast_hot. The aim of 235 mV is met with 1 mV to spare.
     - step_up at every corner on the extracted core (row undershoot; load_trip_to_main_ns printed)
   * - C4
     - step_up searched for the trip crossing only after the 1% point of the step, so a rising trip below 0.2 mA left the row unmeasured.
     - medium
     - Fixed. The trip crossing, MODE and M_MAIN are searched from the named edge, and a test has a trip of 0.15 mA. The rising trip now reads 0.215 mA at fast_hot (step_up: trip_ma).
     - tests/test_measure.py; step_up at every corner
   * - C5
     - Two-stage mode draws 12% of the load; no figure gave the ground current.
     - low
     - Printed. step_up prints ground_ma, the input current less the load at 20 mA, including the bench's 2 uA IBIAS source: 2.70 to 2.82 mA over the corners.
     - step_up: ground_ma at every corner, for the datasheet
   * - C6
     - iq spread from 71 to 85 uA over 10 mismatch samples at tt.
     - low
     - Printed, not reduced. Every branch copies the one IBIAS mirror, so the spread is the bias bank's, and the repairs above did not change that bank's diodes. The stretch row reads 92.1 uA at 3 sigma (30 samples at tt), missed, and iq reads 78.6 uA without mismatch.
     - iq with 30 samples at tt (own stretch row iq_mismatch, 3 sigma, at most 80 uA)

Faults found while drawing the rest
-----------------------------------

Found while ldo_bias, ldo_stage2, ldo_modecmp and the top level were drawn, and while CI was brought back within its time. Figures are from the CI run at fe1db08 (``.ci/run``, every configuration) unless another run is named. That run passed every configuration except signoff/ldo.toml, which failed on the two faults below marked D2 and D3 and took 33 min 58 s.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * -
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - stab's operating points took 5 to 35 s each, because Newton started from zero and fell back to gmin stepping, source stepping or a whole power-up. stab at slow_cold ran about 40 minutes and held CI over 30 minutes.
     - medium
     - Fixed. Each point starts Newton from its neighbour's levels through a .nodeset on 50 nets (note on stab's transient fallback). The six stab runs took 2.6 to 4.3 minutes each in the CI run at f777637, which was green in 29 min 55 s.
     - stab at every corner (CI time)
   * - D2
     - stab's falling trip sweep at slow_cold and 20 pF started at 2 mA with two-stage mode held. Its first operating point fell back to the transient from zero, which stopped on a timestep too small, so every stab row had no value there.
     - high
     - Fixed. The sweeps run between zero and 0.6 mA, still well past every trip, in 1200 points each instead of 4000, and the seeds are the zero-load FVF levels at the three sign-off corners, told apart by vdd. ``signoff sim`` of stab at every corner and load at 73adc09 completed every point on signoff/ldo.toml and on signoff/ldo_top.toml. The rising sweep's trip and the falling sweep's first point at slow_cold still need gmin stepping or the transient, so this stays the solver's weak spot.
     - stab at every corner and load
   * - D3
     - The comparator's two planted faults patched its schematic, but the regulator now simulates the drawn comparator, so neither fault changed a figure. Rewritten as slips in its layout script, the whole regulator's extraction refused them in the fault's build.
     - high
     - Fixed. The faults are slips in layout/ldo_modecmp.py (the hysteresis switch's gate on VIN, five mirror units drawn as dummies), and their build makes the comparator's GDS alone. ``signoff sim`` of blk_modecmp at tt on each patched copy read a hysteresis ratio of 1.007 and a rising trip of 3.52 uA (2.81 without the fault).
     - faults check of signoff/ldo.toml
   * - D4
     - The first draw of ldo_modecmp decided in 11.81 ns at fast_hot, against the 10 ns that the step's budget gives the comparator.
     - medium
     - Fixed. det runs as one short track under the reference row (note on the drawn comparator's decision delay). 8.80 to 9.28 ns at the sign-off corners and 9.70 ns at ss_hot_low on the extracted block. One of 30 mismatch samples at ss_hot_low reads 10.08 ns, and no row limits the delay over mismatch; the undershoot row judges its effect.
     - ldo_modecmp (own row decision_delay); crossings (decision_delay at the crossings)
   * - D5
     - The bleed row's first upper limit, 39 uA, came from a quiescent current of 75.4 uA. With iq at 78.6 uA at 35.0 uA of bleed, 39 uA would pass a bleed that breaks the iq row.
     - low
     - Fixed. The limit is 36.4 uA, which keeps iq under 80 uA at tt.
     - ldo_bias (own row bleed)
   * - D6
     - The drawn blocks lost their estimated wire loads, and signoff/crossings.toml still simulated them as schematics, so its figures would have had no wiring at all.
     - medium
     - Fixed. crossings simulates the drawn blocks as extracted, as signoff/ldo.toml does.
     - crossings, every row
   * - D7
     - The route estimates were low on vcasn (26.1 fF drawn against 20) and bgood (28.5 against 20), and high on x (23.0 against 50) and mg (7.1 against 50).
     - low
     - Fixed. cir/ldo_routes.sp now holds the capacitances of the drawn top level less the blocks' own (make route-loads, from the extraction at f7db88b).
     - tests/test_route_loads.py; every regulator row of signoff/ldo.toml
   * - D8
     - Supply rejection on the drawn regulator fell to 20.09 dB at fast_hot and 1.5 V (20.22 at slow_cold, 20.20 at tt), from 20.84 dB with the blocks as schematics. The row is met with 0.09 dB to spare, and the loss is not yet traced to a net.
     - medium
     - Superseded by D10: the extracted top reads 35.16 dB at its worst corner, fast_hot (CI run at 81d6a6e).
     - ldo_top (row psr on the extracted regulator); psr in signoff/ldo.toml
   * - D9
     - Magic extracts no wire resistance, so the IR drop of the 20 mA VIN and VOUT paths in the top level is in no run.
     - low
     - Sized by hand from the kit's current-density rules (README, Layout): VOUT on 10 um of TopMetal1, VIN on the pass block's own 2.94 um bus, GND on 1.6 um with 9 vias a junction.
     - none; the widths are in the layout script's comments
   * - D10
     - Supply rejection read 17.6 dB at ss, 105 C, 1.5 V: nbias, copied from VIN, carried ripple into the fold.
     - high
     - Fixed: NMOS gates on the IBIAS diode, pbias lagging VIN through 0.87 pF.
     - psr_hot, CI run 81d6a6e
