# aarfvfregulator

aarfvfregulator is a 1.2 V output-capacitorless LDO on IHP SG13G2 for an always-on digital domain. It runs from a 1.5 to 2.0 V rail, supplies 0 to 20 mA into 20 to 100 pF of on-chip domain capacitance with no external capacitor, and draws at most 80 uA at no load. At light load a folded flipped-voltage-follower (FVF) loop drives a small pass device, M_SUB, alone. Above a load threshold a current comparator switches in a common-source second stage and the main pass device, M_MAIN.

## Block diagram

```
                +-------------+
  IBIAS ---+--->|  ldo_bias   |----> pbias, vcasn to every block
           |    |             |----> bgood to ldo_fvf, ldo_stage2, ldo_modecmp
           |    |             |----> 33 uA bleed sink on VOUT
           |    +-------------+
           +-------------------------> nbias of every block (the input diode's gate)

                +-------------+    x     +--------------------+
  VREF -------->|  ldo_fvf    |----+---->|  ldo_pass          |
  VSNS -------->|  C_M, R_Z   |    |     |    M_SUB (x)       |
                |  x to VOUT  |    |     |    M_MAIN (mg)     |----> VOUT
                +-------------+    |     |    Mpd             |
                                   |     |    Ms_sub, Ms_main |
                +-------------+    |     |                    |
                |  ldo_stage2 |<---+     |                    |
                |             |--- mg -->|                    |
                +-------------+          +--------------------+
                       ^ en, enb                   | isns
                +-------------+                    |
  FORCE_2ST --->| ldo_modecmp |<-------------------+
  FORCE_FVF --->|             |----> MODE
                +-------------+
```

The top level (cir/ldo.sp) only wires the five blocks, with the capacitance of the routes between them as drawn (cir/ldo_routes.sp, written by `make route-loads` from the extracted top level less the blocks' own extractions). cir/ldo_drawn.sp is the same top level without those loads, the schematic that LVS compares with the drawn regulator. VSNS is joined to VOUT at the load, and the loop-gain benches place the Tian probe between the two, so every loop crosses the probe in both modes.

## Operation

- FVF mode. Mc1, a common-gate LV PMOS with its source at VSNS and its gate at vctrl, carries the control current. The fold Mf passes the rest of the fold current into x, which drives M_SUB. A quarter-scale replica FVF with its own slow amplifier sets vctrl so that VOUT follows VREF.
- Two-stage mode. M2, a copy of M_SUB at 1/8.3 with its gate on x, drives an NMOS mirror of gain 5 that pulls mg down against an offset current, so M_SUB carries about 3.2 mA of 20 mA. M_MAIN therefore enters from zero current only above the rising trip and is off again before the load falls back to the lower trip, which keeps the handover free of steps. Three more Mc1 units, whose drains stay on the fold, join through switches at their sources, with a sink copied from the replica so that VOUT does not step, and the loop's bandwidth and supply rejection rise by 1.75 where the pass devices are strong. C_M runs from x to VOUT in series with a zero resistor, 4 kohm in FVF mode and 2 kohm in two-stage mode, and stays a Miller capacitor in both modes.
- Bias and supply rejection. ldo_bias turns the 2 uA at IBIAS into pbias for the PMOS units and vcasn for the fold cascodes. The NMOS units of every block take the input diode's gate itself as nbias, so that no copy referred to VIN carries the supply's ripple into the fold sink. pbias carries about 0.87 pF to ground, so it lags VIN at 100 kHz and the x load pushes into x the current that C_M needs to carry x along with VIN's ripple. I_off in stage 2 copies a diode of its own, so that its charge does not move pbias when the main path leaves.
- Mode change. Ms_sub and Ms_main copy both pass currents into isns at about 1/100, so ldo_modecmp compares the whole load current with its reference in either mode. The rising trip is 0.19 to 0.22 mA and the falling trip 0.10 to 0.13 mA over the sign-off corners (stab: i_up_ma, i_dn_ma in the CI run at 81d6a6e).
- Power-up. bgood stays low until the bias bank carries about a fifth of its current. While it is low, x, mg and the replica's gate are held at VIN and the comparator in FVF mode, and the replica amplifier's output is preset to VREF. A VIN ramp as fast as 1 us therefore leaves VOUT low until the loop starts, and with IBIAS missing VOUT stays low (below 0.6 V in the stress bench). Every thin-oxide (sg13_lv) device stays within 1.6 V on each pair of terminals at power-up and with VREF or IBIAS missing.
- Force inputs. FORCE_2ST holds two-stage mode and FORCE_FVF holds FVF mode, and FORCE_2ST wins if both are high. They are for test only: they let the stability bench hold a mode on either side of the hysteresis band. Two-stage mode held below the falling trip has little margin (45.7 to 55.8 degrees at zero load and 100 pF, stab: pm_0ma_2st_deg in the CI run at 81d6a6e), so the chip must not use FORCE_2ST to pre-enable two-stage mode.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.5 to 2.0 V input rail |
| GND | supply | ground and substrate |
| VOUT | output | regulated 1.2 V, drains of both pass devices and the bleed sink |
| VSNS | input | feedback sense, joined to VOUT at the load |
| VREF | input | 1.2 V reference, gate load only once the bias is present (before that it charges 6.4 pF of the replica amplifier) |
| IBIAS | input | 2 uA bias current, sunk by the IP |
| FORCE_2ST | input | 1.2 V logic, test only, holds two-stage mode, tied to GND in normal use |
| FORCE_FVF | input | 1.2 V logic, test only, holds FVF mode, tied to GND in normal use |
| MODE | output | high in two-stage mode, at VOUT level for the 1.2 V domain that reads it |

## Results

Figures are from the whole CI run (`.ci/run`, which runs `signoff run` on every configuration) in a fresh clone of commit 81d6a6e. Every block is drawn and extracted, and the routes between the blocks carry the capacitances read from the drawn top level. Every configuration ended SIGNOFF PASS, the faults checks passed, and the run took 40 min 24 s on 8 cores, over the specification's aim of 30 minutes. Each value is the worst over the three corners, and the corner that gave it is named. "Extracted" is signoff/ldo.toml (the blocks extracted one by one), "extracted top" is signoff/ldo_top.toml (the whole regulator extracted as drawn). Rows marked missed are stretch rows, which gate nothing. doc/datasheet.md gives minimum, typical and maximum.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| stab.pm_0ma_deg | at least 45 deg | 55.1 (54.7 extracted top) | fast_hot, 100 pF | extracted |
| stab.pm_100ua_deg | at least 45 deg | 74.9 (74.6) | fast_hot, 100 pF | extracted (top) |
| stab.pm_1ma_deg | at least 45 deg | 93.0 (92.7) | fast_hot, 100 pF | extracted (top) |
| stab.pm_20ma_deg | at least 45 deg | 94.6 (94.4) | fast_hot, 100 pF | extracted (top) |
| stab.pm_below_fvf_deg, pm_above_fvf_deg | at least 45 deg | 74.2, 81.7 (73.9, 81.4) | fast_hot, 100 pF | extracted (top) |
| stab.pm_below_2st_deg, pm_above_2st_deg | at least 45 deg | 63.3, 72.4 (62.7, 71.8) | fast_hot, 100 pF | extracted (top) |
| stab.pm_2st_min_deg (own row) | at least 45 deg | 63.2 (62.7) | fast_hot, 100 pF | extracted (top) |
| stab_replica.pm_deg | at least 45 deg | 85.2 | fast_hot | extracted |
| step_up.undershoot_mv | at most 250 mV | 232.7 (232.0 extracted top, step_up_fast at a 1 us edge) | fast_hot | extracted |
| step_up.undershoot_mv (own row undershoot_hot, signoff/crossings.toml) | at most 250 mV | 242.7 | ss, 105 C, 1.5 V, wcs | extracted |
| step_up_fast.undershoot_mv (stretch) | at most 250 mV | 387.0, missed | fast_hot | extracted |
| step_down.overshoot_mv | at most 200 mV | 108.8 | fast_hot | extracted |
| step_down.settle_us | at most 5 us | 1.90 | fast_hot | extracted |
| dc.load_reg_mv_per_ma | at most 0.5 mV/mA | 0.076 | fast_hot | extracted |
| dc.vout_min_v, 3 sigma of 30 samples | at least 1.16 V | 1.1754 | slow_cold | extracted |
| dc.vout_max_v, 3 sigma of 30 samples | at most 1.24 V | 1.2162 | fast_hot | extracted |
| psr.psr_100k_db | at least 20 dB (25 stretch) | 35.95 (35.16 extracted top), stretch met | fast_hot, 1.5 V | extracted |
| psr.psr_100k_db (own row psr_hot, signoff/crossings.toml) | at least 20 dB | 36.03 | ss, 105 C, 1.5 V, wcs | extracted |
| iq.iq_ua | at most 80 uA | 77.9 | tt, 1.8 V | extracted |
| iq.iq_ua, 3 sigma of 30 samples (own stretch row iq_mismatch) | at most 80 uA | 84.1, missed | tt, 1.8 V | extracted |
| handover.vout_dev_mv (function_tt, function) | at most 40 mV | 32.2 (25.1 at tt; 32.5 extracted top) | fast_hot | extracted |
| handover.switches | exactly 2 | 2 | every corner | extracted and extracted top |
| startup.settle_us, 1 and 10 us ramps at 0 and 20 mA | at most 50 us | 27.9 | slow_cold | extracted |
| startup.peak_mv, the same four cases | at most 200 mV | 8.2 | fast_hot | extracted |
| stress.lv_stress_max_v (own row lv_stress) | at most 1.6 V | 1.092 (1.095 extracted top) | fast_hot | extracted |
| stress.vout_peak_no_ibias_v (own row) | at most 1.32 V | 0.440 (0.446 extracted top) | fast_hot | extracted |
| model.undershoot_err_pct | at most 20% | 1.84 | tt | model against the extracted blocks |
| model.undershoot_err_pct (own stretch row, every corner) | at most 20% | 4.77 | slow_cold | model against the extracted blocks |
| blk_modecmp.hyst_ratio (own rows) | at least 1.4 | 1.501 nominal; 1.457 in 30 samples a corner | slow_cold | extracted |
| blk_modecmp.trip_up_ua (own row) | at most 4 uA | 3.399 in 30 samples a corner | slow_cold | extracted |
| blk_modecmp.trip_dn_ua (own row) | at least 1.2 uA | 1.231 in 30 samples a corner | tt | extracted |
| ldo.area_um2 (ldo_top) | at most 200,000 um2 | 69,313 | | layout |

Printed figures without a row: the delivered 1 us edge reads about 800 ns from 10 to 90% at 20.1 mA/us (step_up: edge_ns, slope_ma_per_us). At fast_hot the load crosses the rising trip (0.192 mA) 40.1 ns before MODE rises and 51.0 ns before M_MAIN carries 1 mA (load_trip_to_mode_ns, load_trip_to_main_ns). The input current less the load at 20 mA is 2.70 to 2.82 mA (step_up: ground_ma, including the bench's 2 uA IBIAS). x stands at least 0.209 V above the fold at 20 mA (dc: x_headroom_v, slow_cold, nominal). The crossings are in doc/crossings.md; in this run their rows read a main-path entry of 0.372 mA (ff_wcs, limit 0.37), a stage 2 gain of 3.86 (ss_bcs, limit 3.8), a decision of 9.74 ns (ss_hot_low, limit 10), supply rejection of 36.03 and 37.65 dB at ss and tt, 105 C, 1.5 V, and the 1 us step's undershoot of 242.7 mV at ss, 105 C, 1.5 V, wcs. The falling trip's worst mismatch sample (1.231 uA at tt) lies 2.6% above its limit.

## Layout

All five blocks are drawn, each by one short KLayout script (layout/BLOCK.py) that places the kit's PCells and wires them. `make layout` writes the GDS to build/layout, and `make layout-pictures` draws the pictures below with layout/view.py. Nothing drawn or extracted is committed.

| Block | Size | Matched groups |
|---|---|---|
| ldo_pass | 70.5 x 72.6 um | M_MAIN with Ms_main at its centre and Mpd spread through it (common centroid), M_SUB with Ms_sub at its centre, dummies at every row's ends |
| ldo_fvf | 25,690 um2 | Mc1 around Mc2 and Mc3, the fold sink against its replica stack, the x load against its replica stack, the replica amplifier's pair and its loads, dummies at every row's ends; the six MIM capacitors over the devices |
| ldo_bias | 7,248 um2 | the NMOS units of xmin, xmps and xmca and two dummies at the centre of the bleed's 33 units in two point-mirrored rows, the PMOS units of xmpd around xmcs in the VIN well with the half unit xmgu beside them, dummies at every row's ends; the pbias and bgsense capacitors beside the channel |
| ldo_stage2 | 10,180 um2 | xmn1 spread through xmn2 in one row mirrored about its centre (common centroid) with xmnk beside it, M2 in M_SUB's 3 um fingers with its switch beside it, I_off in ten rows of fifteen units with its diode at the end of the PMOS row, dummies at every row's ends |
| ldo_modecmp | 3,929 um2 | the input diode's five units spread through the gain-of-5 mirror's 25 on one centroid, with the middle row shifted by three quarters of a unit, and the local diode's four units, the reference and the hysteresis units in one row, symmetric about its centre, dummies at every row's ends |
| ldo | 181.1 x 382.7 um | no group of its own, only the five blocks, with ldo_pass mirrored and ldo_bias turned so that their ports face one channel of routes |

![ldo_pass](doc/layout_ldo_pass.png) ![ldo_fvf](doc/layout_ldo_fvf.png) ![ldo_bias](doc/layout_ldo_bias.png) ![ldo_stage2](doc/layout_ldo_stage2.png) ![ldo_modecmp](doc/layout_ldo_modecmp.png) ![ldo](doc/layout_ldo.png)

Magic lists every finger of the pass arrays as a device of its own (702 in all), which made the stability bench run past its time limit, and stage 2's arrays as 409. `make layout` therefore extracts ldo_pass, ldo_stage2 and the whole regulator with `signoff extract` and merges the parallel fingers of Magic's netlist into one device each (layout/merge_fingers.py, with all of Magic's wiring capacitance kept), and the configurations simulate that netlist (`extracted`), which signoff's LVS and pex checks compare with the schematic.

The 20 mA paths are sized by the SG13G2 Process Specification, section 2.15 (Maximum Current Densities, 11 years at 105 C): 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1, 0.4 mA a via from Via1 to Via4 and 1.4 mA a TopVia1. VIN, VMAIN and VOUT leave the pass block on TopMetal1 buses 2.94 um wide (44 mA), each row's drain track is Metal3 of 3.55 to 6.8 um, and the via stacks carry 12.6 mA or more per row (doc/layout_pass.md has the whole table). In the top level the VIN pin sits on the pass block's own bus, VOUT runs from the two joined buses to its pin on a TopMetal1 line 10 um wide (150 mA) with no via on either path, and GND runs on 1.6 um of Metal3 and Metal4 (3.2 mA) with 9 vias at each junction against at most 2.8 mA. Extraction has no wire resistance, so no run checks these numbers. ldo_fvf carries no DC current on VOUT.

The kit's DRC deck that signoff's drc check runs holds the latch-up rules LU.a and LU.b and the wide-metal spacing rules (M1.e, M1.f, M2.e, M2.f and TopMetal2's), so we write no script of our own for them. The layout scripts place the well and substrate ties within 20 um of every active area and space wide lines by construction, and the deck judges them.

## Sign-off

The design is judged by `signoff`, a tool that the project needs but does not contain. It is installed on the machine (`signoff help` describes it), together with ngspice 45, KLayout, Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. The specification's limits are locked and included from signoff/ldo.toml, and signoff/pending lists every row, block and fault still open, each with its reason.

| Configuration | What it judges |
|---|---|
| signoff/ldo.toml | every locked row and our own rows on the regulator, with every block extracted and the routes between them as the capacitances read from the drawn top level |
| signoff/ldo_pass.toml, ldo_fvf.toml, ldo_bias.toml, ldo_stage2.toml, ldo_modecmp.toml | DRC, LVS and extraction of each block, and one row on that block alone |
| signoff/ldo_top.toml | DRC, LVS and extraction of the whole regulator as drawn, and on its extracted netlist the rows that the routes between the blocks can move: stab, the 1 us step, handover, psr and stress, held to the specification's limits |
| signoff/crossings.toml | the block benches at the crossings of the specification's ranges, and supply rejection and the 1 us step with slow and typical transistors at 105 C and 1.5 V (doc/crossings.md) |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

```
make        # handover and 1 us step-up benches at tt
make test   # what CI runs: own tests, make layout, then signoff run on every configuration
```

`make blocks` runs each block's bench at tt. `make datasheet` redraws the datasheet's curves from the last whole run of signoff/ldo.toml (it needs matplotlib), and `make route-loads` rewrites cir/ldo_routes.sp from the drawn top level's extraction. `make corners` and `make mismatch-handover` (the handover over 10 mismatch samples at tt) are longer runs kept outside CI, and write their results to build/.

## Repository

| Folder | Contents |
|---|---|
| cir/ | hand-written SPICE, one block a file, and the top level ldo.sp |
| benches/ | regulator testbenches, named as in the locked rows |
| benches/blocks/ | a short testbench for each block |
| layout/ | one KLayout script per drawn block, the picture script and the finger merge |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | own tests, a pytest suite, with our test inputs in tests/cases/ and outside files in tests/fixtures/ |
| doc/ | the design as built, the design review, and a note on each design failure (doc/failures/) |

## Notes

- We simulate schematics with junction areas on every MOS and an estimated wire capacitance on every internal node until a block is drawn. The drawn blocks carry no estimated loads.
- We hold a mode with the force inputs, never with `.nodeset`, because the comparator has one DC state near its trips. stab's `.nodeset` only starts Newton from a neighbouring point's levels while a force input holds the mode. A bench prints a figure only when MODE reads the intended level.
- We take idle currents from a settled transient. A failed operating point silently becomes a transient one and can leave the comparator's latch in between.
- Decks that signoff runs carry no `.lib` or `.temp` lines. signoff adds the models, the temperature and `vdd` for each corner.
- The findings of the design review, and the runs that cover them, are in doc/design_review.rst.
