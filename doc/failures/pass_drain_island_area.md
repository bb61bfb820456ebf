# Pass block: Metal2 drain islands under the least area

The first drawing of ldo_pass failed drc with 23 markers of M2.d (least Metal2 area 0.144 um2). The failing shapes were the Metal2 islands that carry a drain of Mpd or of a sense copy up to its 0.4 um track on Metal3. At the strip width of 0.26 um an island was 0.104 um2.

Every drain island is now 0.4 um wide, which gives 0.16 um2 on the narrow tracks and still leaves 0.45 um to the source strips beside it.

Shown by `signoff run signoff/ldo_pass.toml --only drc,lvs,pex`, cleared in the same run after the change.
