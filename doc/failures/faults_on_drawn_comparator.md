# The comparator's planted faults went blind once it was drawn

Both planted faults of signoff/ldo.toml patched cir/ldo_modecmp.sp (the hysteresis switch tied off, five mirror units lost). Once the regulator simulated the drawn comparator, the patched schematic no longer reached any simulated netlist, and `signoff run signoff/ldo.toml --only faults` at 4b949b4 read both rows met under their faults.

## Fix

- The faults are now slips in layout/ldo_modecmp.py: the hysteresis switch's gate drawn on VIN instead of n1, and five mirror units drawn as dummies.
- Their first build remade the whole layout, and the whole regulator's extraction refused the patched comparator (LVS against its schematic), which signoff counts as no catch (CI run at fe1db08). The build now makes the comparator's GDS alone.
- `signoff sim signoff/ldo.toml blk_modecmp --corner tt` on a patched copy of each read a hysteresis ratio of 1.007 and a rising trip of 3.52 uA (2.81 uA without the fault), and the faults check of the CI run at 15e98a1 caught both.
