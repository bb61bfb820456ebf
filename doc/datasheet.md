# aarfvfregulator datasheet

aarfvfregulator is a 1.2 V output-capacitorless low-dropout regulator on IHP SG13G2 for an always-on digital domain. It turns a 1.5 to 2.0 V rail into 1.2 V at 0 to 20 mA into 20 to 100 pF of on-chip domain capacitance, with no external capacitor, and draws 77.9 uA at no load at 1.8 V. A folded flipped-voltage-follower loop drives a small pass device alone at light load. Above about 0.20 mA of load a current comparator switches in a common-source second stage and the main pass device, and it switches them out again below about 0.11 mA.

The IP is one hard macro of 181.1 x 382.7 um (69,313 um2), drawn from the kit's device generators, clean in the kit's DRC and in LVS.

![layout](layout_ldo.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.5 to 2.0 V input rail |
| GND | supply | ground and substrate |
| VOUT | output | regulated 1.2 V |
| VSNS | input | feedback sense, joined to VOUT at the load |
| VREF | input | 1.2 V reference, a gate load once the bias is present |
| IBIAS | input | 2 uA bias current, sunk by the IP |
| FORCE_2ST | input | test only, holds two-stage mode; tie to GND |
| FORCE_FVF | input | test only, holds FVF mode; tie to GND |
| MODE | output | high in two-stage mode, at VOUT level |

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Input voltage VIN | 1.5 | 2.0 | V |
| Load current | 0 | 20 | mA |
| Load capacitance on VOUT | 20 | 100 | pF |
| Junction temperature | -40 | 105 | C |
| IBIAS, sunk | 2 typical | | uA |
| VREF | 1.2 typical | | V |

## Electrical characteristics
Figures are from the CI run at 81d6a6e (`.ci/run` in a fresh clone, every configuration SIGNOFF PASS). Typical is tt (1.8 V, 27 C), and minimum and maximum are over the three sign-off corners: tt, slow_cold (ss, 1.5 V, -40 C, wcs passives) and fast_hot (ff, 2.0 V, 105 C, bcs passives). Loads are stepped through a real NMOS driver into 100 pF unless the row says otherwise. The source column says which netlist gave the figure:

- extracted: signoff/ldo.toml, every block drawn and extracted, the routes between them as the capacitances read from the drawn top level;
- extracted top: signoff/ldo_top.toml, the whole regulator extracted as drawn;
- model: the real-number model in Verilator against the extracted blocks.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage | 0 to 20 mA, mean less and plus 3 sigma of 30 mismatch samples | 1.175 | | 1.216 | V | extracted |
| Output voltage | 0 to 20 mA, no mismatch | 1.194 | 1.198 to 1.200 | 1.204 | V | extracted |
| Load regulation | 0 to 20 mA | | 0.003 | 0.076 | mV/mA | extracted |
| Quiescent current | zero load, 1.8 V in, includes the 2 uA of IBIAS | | 77.9 | 84.1 (mean plus 3 sigma, 30 samples at tt) | uA | extracted |
| Quiescent current | zero load, at each corner's own supply | 76.0 (slow_cold, 1.5 V) | 77.9 | 79.5 (fast_hot, 2.0 V) | uA | extracted (model bench's transistor runs) |
| Ground current | 20 mA, input current less load | 2.70 | 2.73 | 2.82 | mA | extracted |
| Rising mode threshold | load current at which two-stage mode starts | 0.193 | 0.201 | 0.219 | mA | extracted |
| Falling mode threshold | load current at which two-stage mode ends | 0.104 | 0.111 | 0.126 | mA | extracted |
| Hysteresis | rising over falling threshold | 1.75 | 1.82 | 1.85 | | extracted |
| Comparator decision | from the rising trip to en | 8.77 | 8.80 | 9.32 | ns | extracted (blk_modecmp) |
| Undershoot | 0 to 20 mA in 1 us | 180.0 | 207.6 | 232.7 | mV | extracted |
| Undershoot | 0 to 20 mA in 1 us | 178.6 | 206.1 | 232.0 | mV | extracted top |
| Undershoot | 0 to 20 mA in 200 ns | 308.5 | 345.3 | 387.0 | mV | extracted |
| Overshoot | 20 to 0 mA in 1 us | 99.6 | 103.0 | 108.8 | mV | extracted |
| Settling | 20 to 0 mA in 1 us, to within 12 mV | 1.66 | 1.78 | 1.90 | us | extracted |
| Slow ramp 0 to 20 to 0 mA | largest distance of VOUT from 1.2 V, one mode change each way | 23.8 | 25.1 | 32.2 | mV | extracted |
| Phase margin | 0 to 20 mA, both modes, 20 and 100 pF | 55.1 | | | deg | extracted |
| Phase margin | the same | 54.7 | | | deg | extracted top |
| Supply rejection | 100 kHz, 10 mA, 1.5 V in | 35.95 | 39.58 | | dB | extracted |
| Supply rejection | the same | 35.16 | 38.35 | | dB | extracted top |
| Supply rejection | the same, ss and tt at 105 C (crossings) | 36.03 | 37.65 | | dB | extracted |
| Start-up time | VIN ramp of 1 or 10 us, 0 or 20 mA, until VOUT stays within 12 mV | 0.4 | 18.7 | 27.9 | us | extracted |
| Start-up overshoot | the same four cases | | | 8.2 | mV | extracted |
| VOUT with IBIAS missing | 1 us VIN ramp, zero load | | 0.376 | 0.440 | V | extracted |
| Model against transistors | undershoot of the 1 us step | | 1.84 | 4.77 | % | model |
| Area | the drawn macro, 181.1 x 382.7 um | | 69,313 | | um2 | layout |

The phase margin's lowest values are at zero load and at 0.9 times the falling threshold with two-stage mode held, both at fast_hot and 100 pF. Two-stage mode held at zero load has 45.7 degrees at fast_hot and 100 pF, which is why the force inputs are for test only.

## Curves
Drawn by `make datasheet` (benches/datasheet.py) from the folders of the CI run at 81d6a6e; each picture names its run.

![load steps](datasheet_steps.png)

![phase margin against load](datasheet_margin.png)

![supply rejection](datasheet_psr.png)

![VOUT and ground current against load](datasheet_load.png)

![start-up](datasheet_startup.png)

## Use
- Connect VSNS to VOUT at the load, not at the macro's pin, so that the loop regulates the load's voltage.
- IBIAS must be present for the regulator to start. Until the bias bank carries about a fifth of its current, both pass gates are held at VIN and VOUT stays low; with IBIAS missing VOUT stays below 0.5 V.
- MODE swings between 0 and VOUT, so the 1.2 V domain can read it.
- Tie FORCE_2ST and FORCE_FVF to GND. They are for test, and two-stage mode held below the falling threshold has less phase margin.
- The testbenches feed VREF through 5 kohm and IBIAS with 50 Mohm across it, and load VOUT with a plain capacitor and no series resistance, which is the harder case for the loop.
