# The drawn comparator decided too slowly

The first draw of ldo_modecmp put 20 fF of wiring on det and decided 11.81 ns after the rising trip at fast_hot, against the architecture's 10 ns for the comparator. A second floorplan read 11.28 ns. The schematic with its old 5 fF estimate read 9.57 ns there.

## Cause

det swings from VIN down through the first inverter's threshold on less than 1 uA of difference current, so every femtofarad on it adds delay. Scratch copies of the schematic at fast_hot read 8.67 ns with no wire loads, 9.08 ns with every old estimate but det's, 10.46 ns with 15 fF on det and 9.87 ns with 15 fF on n1; 20 fF more on isns, sink or enb moved the delay by at most 0.5 ns. Magic's sidewall coupling at 0.4 um spacing made det's long drops and their neighbours the largest part.

## Fix

det runs as one Metal2 track in the band under the reference row, shared by the rows above and below it, and never reaches the Metal3 channel. hyst lies beside it, because it follows det until the switch opens, and the drops to det were shortened and their neighbours thinned out. The extraction now holds 9.0 fF on det (3.2 fF of it to hyst), 5.1 fF on hyst and 6.2 fF on n1. `signoff run signoff/ldo_modecmp.toml` reads 8.80, 8.90 and 9.28 ns at tt, slow_cold and fast_hot (row decision_delay, at most 10 ns on the extracted block), and `signoff sim signoff/crossings.toml blk_modecmp --corner ss_hot_low` reads 9.70 ns, with 9.32 to 10.08 ns over 30 mismatch samples, which no row limits.
