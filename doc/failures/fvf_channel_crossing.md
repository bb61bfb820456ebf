# Tracks from both sides of the ldo_fvf channel met on Metal2

To shorten ldo_fvf, the NMOS rows were put left of the Metal3 channel and the PMOS rows right of it, with every row's Metal2 tracks running into the channel. The rows of the two sides do not line up, so a track from the left that ends at a column further right passed within a fraction of a micron of a track from the right at nearly the same height. drc reported M2.b, M2.e and an odd-sized Via2 where two stacks overlapped (`signoff run signoff/ldo_fvf.toml --only drc,lvs`). The tie straps on Metal1 had the same hazard.

Fix: the PMOS side changes to Metal4 just before the channel and crosses it there, so the two sides meet only at their own columns. The capacitor lines on Metal4 that cross the PMOS side run at the heights of its devices, where it has no Metal4, and the script stops if two Metal4 lines of different nets would overlap. The next run passed drc and lvs.
