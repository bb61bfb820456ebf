# The undershoot had no room for the routes between the blocks

The whole signoff run at 5609256 read 248.6 mV at fast_hot against 250 mV, on the drawn ldo_fvf and ldo_pass. The routes between the blocks are not drawn yet. cir/ldo_routes.sp now puts their estimated capacitance on x, mg, isns, en, enb and the bias nets, and cir/ldo.sp and every bench that wires the blocks itself instantiate it. With those loads and the power-up repairs, a scratch copy of step_up with ldo_fvf as its schematic read 241.5 mV at fast_hot, against 237.5 mV for the circuit of fe958d6 on the same scratch copy, and the drawn ldo_fvf had added about 11 mV to that copy's figure. So the row would have missed by about 3 mV, and we aimed at 235 mV.

## Analysis

The undershoot is the latency of the mode change (note on the undershoot). M_SUB reaches the rising trip only once VOUT has dropped far enough to raise its Vsg by n Vt ln(I_trip / I_idle), and the comparator and stage 2 follow. The delay from the load crossing the trip to M_MAIN conducting is about 52 ns at fast_hot, of which the comparator and stage 2 take about 13 ns. Of the levers, only M_SUB's idle current moved the figure by more than 2 mV. In the scratch copy, 5 more bleed units gave 233.5 mV (8 mV less) but cost 5 uA of quiescent current, where 78.9 of 80 uA were spent.

## Attempts

1. Small changes, each on the scratch copy at fast_hot (241.5 mV before): a 4 kohm zero resistor in FVF mode (241.0 mV), four times the mg keeper, so that M_MAIN idles nearer conduction (243.9 mV), I_off at 270 uA (239.3 mV, but the handover at ff_wcs needs 300 uA, note on the main path's entry), no route load on isns (240.4 mV), a 2 um FORCE_FVF device on isns (241.3 mV), and the first, third and fifth together with a 1 kohm zero resistor (238.4 mV). None was kept.
2. Current moved from the fold to the bleed. I_C is I_FA - I_F, so both can shrink by the same amount with I_C, gm_c and the control loop unchanged, and what they free goes to the bleed and raises M_SUB's idle current at no cost in quiescent current. The fold cascode shrinks with I_F, so that x keeps 0.2 V above the fold at 20 mA. With I_FA 24 uA, I_F 14 uA and 31 bleed units, step_up on the drawn ldo_fvf read 238.1 mV at fast_hot, 218.6 mV at tt and 192.7 mV at slow_cold (af14b2f).
3. The same step again: I_FA 22 uA, I_F 12 uA, 33 bleed units, M_SUB idling at about 43 uA. step_up on the drawn ldo_fvf reads 233.5 mV at fast_hot (d6768d4). The scratch copy read step_down 107.4 mV and 2.23 us at fast_hot, x_headroom_v 0.209 V and psr 21.4 dB at slow_cold.

The whole run's figures are in the README.

With the comparator's reference raised to 1.92 units, the CI run at 8caf739 reads 234.0 mV at fast_hot, 213.3 mV at tt and 188.1 mV at slow_cold.
