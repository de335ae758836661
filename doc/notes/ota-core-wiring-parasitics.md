# Wiring capacitance of the OTA core and the settle step

The first drawing of the OTA core took the extracted settle step at tt to 9.65 ns, against a
limit of 5.5 ns at every corner. The settle time of the second integrator follows the boost
amplifiers, and their internal nodes carry only a few femtofarads of device capacitance, so a
few tens of femtofarads of wire on them slow the boosters down several times.

## Cause

The first drawing put each device kind in one row across the whole core and gave every row a
channel of Metal2 tracks below it. A net with pins in two rows was taken out to a Metal3 trunk
in one of two spines at the outer edges. Each booster had its PMOS in one row and its NMOS in
another, so every booster node (fold nodes fa and fb, mirror node nc, tail node cs) ran from its
devices out to the edge spine and back, and so did gn, gp, xn, xp and the CMFB plates.

## Fix

The core is now drawn in bands (doc/layout.md). The two rows of a band face one channel, the
lower row drawn upside down, and each booster sits beside the cascodes it drives. A booster node
stays in its band's channel with a track no longer than the booster, and gn, gp, xn and xp run
straight from the booster to the stack. Only outp, outn, cmc and the tail node cross from one
band to the next, on short risers beside the stack, and only supplies and bias lines go to the
edge spines.

The first banded drawing (commit ea59182) still had boost_n split over the two rows of the pair
band, whose channel is 20 tracks deep. To see which nodes still mattered, we reran the settle
deck of its ff_hot run with the capacitors of some nets removed from the extracted netlist:

| Capacitors removed | Removed (fF) | settle at ff_hot (ns) |
|---|---|---|
| none | 0 | 5.76 |
| boost_p nodes | 44 | 5.75 |
| boost_n nodes | 53 | 3.60 |
| gn, gp, xn, xp | 183 | 5.19 |

So the boost_n nodes count and the boost_p ones do not. Further runs on the next drawing put
the share of gn alone (39 fF) at 0.56 ns and of the boost_n tail nodes (17 fF) at 0.23 ns. We
then drew all of boost_n in the upper row of the pair band (commit b1a7b3a). Its nodes take the
tracks right under vdd, so their stubs are 1 to 3 um long, and gn1 and gn2 come next, where
they no longer run beside the long bias tracks.

## Results

Per-net sums of the extracted capacitors (`tools/net_caps.py`). The first drawing is that of
commit 43ec2dd with the OTA of that time, and the banded one is that of commit b1a7b3a with the
revised OTA (larger stack devices, tail diode of its own).

| Nets | First drawing (fF) | Banded drawing (fF) |
|---|---|---|
| boost_n fa, fb, nc | 27 to 36 | 4.5 to 6.4 |
| boost_n cs | 8 | 7.5 to 8.3 |
| boost_p fa, fb, nc | 25 to 34 | 5.8 to 8.5 |
| gn1, gn2 | 34 to 37 | 16 |
| gp1, gp2 | 33 to 34 | 16 to 21 |
| xn1, xn2 | 53 | 31 to 36 |
| xp1, xp2 | 60 to 62 | 42 to 48 |
| outp, outn | 86 to 97 | 46 to 53 |
| cmc | 110 | 73 |
| CMFB plates (xcm_ap, an, bp, bn) | 66 to 92 | 15 |
| whole core (ota_core.wiring_fF) | 1374 | 1057 |

Extracted settle step, `signoff sim signoff/kinota.toml settle --corner CORNER`, limit 5.5 ns:

| Corner | First drawing (ns) | Banded, ea59182 (ns) | Banded, b1a7b3a (ns) | Schematic (ns) |
|---|---|---|---|---|
| tt | 9.65 | 4.91 | 4.68 | 4.09 |
| ss_cold | | 3.41 | 3.41 | |
| ss_hot | | 4.50 | 4.51 | |
| ff_cold | | 4.55 | 4.38 | |
| ff_hot | | 5.76 | 5.51 | 4.73 |

On that OTA ff_hot missed by 14 ps. There the step overshoots with the slow tail of the boost loop:
the extracted output peaks 0.73 % above its final value at 4.5 ns and comes back to 0.5 % at
5.5 ns, while the schematic peaks at 0.95 % at 4 ns and is back at 0.5 % by 4.7 ns. The
settle time thus follows how fast boost_n is with its node capacitance, and what is left on
those nodes (4.5 to 8.3 fF) is mostly inside the pieces themselves: the source comb, the drain
bus and the via pads over the well. Moving boost_n's tail device next to its input pair, which
took 1.6 fF off the tail nodes and put 1.8 fF on fb, left ff_hot at 5.51 ns.

## Revised OTA

The OTA of doc/notes/ota-headroom-attempts.md (Attempt 2, second step) adds a cascode under bp,
the stack that sets bcn and a replica pair over the tail diode. Commit bd91726 draws these in the
tail band, with inp and inn taken down to the replica pair on risers of their own. The booster
nodes keep their 4 to 9 fF, the inputs carry 26 to 34 fF and the whole core 1118 fF. The
extracted settle step now meets the limit at every corner, the slowest being ff_hot with 150 ps
to spare:

| Corner | settle, extracted (ns) | Step error (%) |
|---|---|---|
| tt | 3.29 | 0.30 |
| ss_cold | 3.43 | 0.32 |
| ss_hot | 4.68 | 0.35 |
| ff_cold | 4.20 | 0.27 |
| ff_hot | 5.35 | 0.31 |

The gain of the same extraction (`signoff run signoff/ota_core.toml`) is 66.6 dB at ss_hot,
within 0.6 dB of the 66 dB limit, so a faster boost_n that gives up any of its gain would have
to find it elsewhere.
