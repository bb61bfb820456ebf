# Pass block layout

The pass block ldo_pass is drawn by layout/ldo_pass.py as two arrays of HV PMOS rows. Each row is one pmosHV PCell of the kit whose fingers we join in units of two around one drain. Every source is on VIN, so neighbouring units share their source diffusion and a row is one continuous Activ. `make layout` writes build/layout/ldo_pass.gds, and `make layout-pictures` draws doc/layout_ldo_pass.png with layout/view.py.

![ldo_pass](layout_ldo_pass.png)

M_MAIN's array is the lower six rows and M_SUB's the upper three. The cell is 70.5 um wide and 72.6 um high.

## Matched groups

| Group | Finger | Units (two fingers each) | Placement |
|---|---|---|---|
| M_MAIN, Ms_main, Mpd | 6.25 um | 200, 2, 20 | six rows of 37 units, Ms_main at the array's centre, Mpd spread one unit in eleven in pairs that are point-symmetric about the centre |
| M_SUB, Ms_sub | 3 um | 100, 1 | three rows, Ms_sub at the centre of the middle row |

Both sense ratios and the mirror ratio N are whole unit counts (Ks = 100, N = 10), and both the mirror and the sense copies are common-centroid. The two arrays need different fingers because each sense copy must be a whole number of two-finger units, which with Ks = 100 allows 3 um fingers for Ms_sub and 6.25 um for Ms_main but no common width above 0.5 um. Every row ends in a dummy unit whose gate, drain and source are on VIN. M_SUB's outer rows carry two more dummy units, so that all rows have the same length. LVS drops the dummies as shorted devices.

The schematic gives each device its total width and finger count, and its junction areas and perimeters in the kit's convention (0.38 um between gates, gate edges included). LVS compares the total width after merging the fingers, within 1%.

## Wiring

- Sources go up through Metal2 strips to a VIN bar on Metal2 between each pair of rows, which is fed from the left through a via stack to the VIN bus on TopMetal1.
- Drains go through Metal2 islands to Metal3 tracks over the row. The main drain's track reaches the right-hand via stack to the VMAIN or VOUT bus on TopMetal1.
- Gates are joined by a poly strip above each row and a Metal1 gate line, which runs to the Metal2 risers on the right (x over M_SUB's rows, mg over M_MAIN's). Mpd's drains reach the mg riser on their own track, and both sense copies reach the isns riser.
- The dummies' gates are contacted below the row and tied to their own columns and to the well tie.

## Current density

We sized the 20 mA paths by the limits of the SG13G2 Process Specification, section 2.15 (Maximum Current Densities, for 11 years at 105 C): Metal1 1 mA/um (0.36 mA for lines of 0.16 to 0.36 um), Metal2 to Metal5 2 mA/um (0.6 mA for lines of 0.2 to 0.3 um), TopMetal1 15 mA/um, 0.3 mA a contact, 0.4 mA a via from Via1 to Via4 and 1.4 mA a TopVia1. The extraction has no wire resistance, so these numbers are not checked by any run.

| Path | Drawn | Limit | Current at 20 mA |
|---|---|---|---|
| Source or drain column | Metal1 0.26 um | 0.36 mA | 0.1 mA in M_MAIN |
| Drain column to its track | 3 to 5 (M_SUB) or 8 to 10 (M_MAIN) each of Via1 and Via2 | 1.2 or 3.2 mA | 0.1 mA in M_MAIN |
| VMAIN track, each of six rows | Metal3 6.1 to 6.8 um | 12.2 mA | 3.3 mA |
| VOUT track, each of three rows | Metal3 3.55 to 4.25 um | 7.1 mA | 7.0 mA in the middle row if M_SUB carried all 20 mA |
| VIN bar between rows | Metal2 1.8 um | 3.6 mA | 3.3 mA with all the current in M_MAIN |
| VIN stack, each bar | 24 each of Via2 to Via4, 6 TopVia1 | 9.6 and 8.4 mA | 3.3 mA |
| VMAIN stack, each row | 48 each of Via3 and Via4, 12 TopVia1 | 19.2 and 16.8 mA | 3.3 mA |
| VOUT stack, each row | 36 each of Via3 and Via4, 9 TopVia1 | 14.4 and 12.6 mA | 7.0 mA |
| VIN, VMAIN and VOUT buses | TopMetal1 2.94 um | 44 mA | 20 mA |

Each VIN bar carries half the current of the rows on either side. The bars in M_SUB's array therefore hold 10 mA of M_SUB current, twice its 5 mA at the headroom corner. In normal operation M_SUB's share stays below about 2.2 mA, and only the forced FVF mode at full load asks more of it.

## Ties

An ntap1 strip 1 um high lies under every VIN bar, so that each P+ area is within 3.7 um of an NWell tie. ptap1 strips below and above the well are the substrate ties and carry the GND label. The kit's DRC deck, as signoff runs it, contains LU.a, LU.b and the wide-metal spacing rules, so we run no script of our own for them.

## Pins

| Pin | Layer | Place |
|---|---|---|
| VIN | TopMetal1 | bus on the left |
| VMAIN | TopMetal1 | bus on the right, beside M_MAIN's rows |
| VOUT | TopMetal1 | bus on the right, beside M_SUB's rows |
| x, mg | Metal2 | gate risers on the right |
| isns | Metal2 | sense riser on the right |
| GND | Metal1 | bottom substrate tie |

## Results

From `signoff run signoff/ldo_pass.toml` (verdict SIGNOFF PASS): drc with no marker, lvs matching 5 devices and 7 ports, 5114.8 um2 of area and 1326 fF of extracted wiring capacitance. The row sense_ratio takes Ks of each pass device with its gate 0.75 V below VIN and isns held at 1.0 V, on the extracted netlist:

| Corner | M_SUB | M_MAIN |
|---|---|---|
| tt | 98.26 | 98.34 |
| slow_cold | 96.70 | 96.87 |
| fast_hot | 98.78 | 98.83 |

The extracted wiring capacitance on the block's signal nets is 129 fF on x, 514 fF on mg (146 fF of it to VMAIN), 54 fF on isns and 183 fF on VOUT. Most of it on x and mg lies between the gate fingers and the source and drain columns beside them.
