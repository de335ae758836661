# First DRC run of the drawn OTA core

The first DRC run of the drawn OTA core had five kinds of error besides NBL.a
(ntap-nbulay-slivers.md) and TM1.a (cmim-top-plate-strip.md). Each was a slip in how the script
drew a piece, and each was fixed in the piece generator, so every device of that kind changed.

| Rule | Errors | Cause | Fix |
|---|---|---|---|
| pSD.b | 10 | Neighbouring PMOS pieces 0.64 um apart, so their pSD, 0.18 um past each active, was 0.28 um apart | Every transistor piece keeps 0.35 um beside its active, which puts the actives of neighbours at least 1.2 um apart |
| M1.a | 26 | A 0.21 um Metal1 pad for Via1 on a 0.16 um drain strip left 25 nm ledges | The whole drain strip is widened to 0.21 um |
| M1.d | 8 | On the 0.3 um CMFB switches the drain strip with its pad was 0.065 um² | The widened strip is at least 0.45 um long, 0.095 um² |
| M2.c1 | 2 | The drain bus of the 13-finger tail halves ended 0.1 um inside the last drain strip | Covered by the 0.35 um margin above |
| V2.c1 | 20 | The two Via2 onto each 1 um vdd or vss trunk sat beyond the end of the 0.6 um track | Power tracks run 0.6 um past their outermost trunk |

After these fixes and the two in the notes above, DRC had zero errors, and LVS matched before and
after.
