# VOUT stepped between modes at fast_hot

In two-stage mode four more Mc1 units join the fold, together with a sink. Each unit must carry (I_FA - I_F) / 4, so the sink must equal I_FA - I_F. It was a nine-unit copy of nbias, while I_FA - I_F is the difference of an nbias sink and a pbias source and moves over the corners. VOUT stepped about 8 mV at the mode change, and the whole signoff run read load_reg_mv_per_ma 0.538 at fast_hot (0.222 at tt).

Fix: Mc3, a copy of Mc2 at Mc2's gate and source, carries the replica's fold difference over four. An LV NMOS mirror scales it by four into the sink. The diode's drain is held at the fold's level by a copy of the fold cascode at its density and by a quarter-size copy of the sink's drain switch, so both mirror devices see the same drain voltage. The sink is still joined by its drain switch in two-stage mode only. Mc3 runs in both modes, so that the sink's gate is ready at the mode change, and costs 2.1 uA at zero load. `signoff sim` of iq reads 75.42 uA at tt.

`signoff sim` of dc without mismatch then reads load_reg_mv_per_ma 0.050 at tt, 0.068 at slow_cold and 0.020 at fast_hot, and VOUT steps by 1.2 to 2.6 mV at the mode change (upward on the rising sweep, so against the load's own droop). With mismatch (dc at tt, 30 samples) the change from 0.25 to 0.4 mA has a sigma of 2.5 mV, because the sink follows the replica's difference and not the main fold's.
