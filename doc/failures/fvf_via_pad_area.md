# Inner pads of the via stacks in ldo_fvf were under the minimum metal area

The first drawing of ldo_fvf failed drc with 25 Metal2 areas (M2.d) and 9 Metal3 areas (M3.d) below 0.144 um2 (`signoff run signoff/ldo_fvf.toml --only drc,lvs`). Each was the inner pad of a one-via stack from the kit's via_stack PCell, which draws 0.29 by 0.2 um on every level it passes through. The stacks at the ties (Metal1 to Metal3) and at the resistor terminals (Metal1 to Metal4) had such pads. A Metal3 column that joined only two nearby points was short enough to fail in the same way.

Fix: the script's via helper adds a 0.4 by 0.4 um pad on every inner metal level of a stack, and each Metal3 column reaches 0.4 um past its last via. The next run of the same command passed drc.
