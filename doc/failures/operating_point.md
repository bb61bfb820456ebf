# The operating point fell back to an unsettled transient

In two-stage mode Newton's method fails once the comparator drives both the fold switches and stage 2, and ngspice falls back to a transient operating point of 10 us. That is shorter than the settling of the replica loop, so stab and dc started from VOUT near 0.83 V. The down sweep of dc began at 0.823 V, and one mismatch sample of dc stopped with 'timestep too small'. No nodeset that we tried helped at every load.

Fix: signoff/ldo.toml sets the fallback transient to 300 us with `optran`, long enough for the 20 kHz replica loop. The operating points at 1 and 22 mA then read 1.209 V and 1.208 V. signoff still notes each run that used the fallback.
