# OTA core layout

The OTA core (cells/ota_core.spice) is drawn by `layout/ota_core.py`, which writes
`build/layout/ota_core.gds` when `make layout` runs. The transistors, taps, rppd resistors and
cap_cmim capacitors are the kit's PCells, drawn one at a time through the klayout module, and
the script places them and adds the wiring with gdstk. The GDS is never committed, so CI builds it
from the script before `signoff run`.

![OTA core layout](ota_core_layout.png)

The picture is made by `make layout-image` (tools/layout_image.py).

## Floorplan

Devices sit in horizontal rows. The main stack takes a column on the vertical axis, in the order
of the current path, and each row carries the devices of the boosters or the references beside
it. Rows are listed from the top.

| Row | Left | Centre | Right |
|---|---|---|---|
| top | reference PMOS | | CMFB switch PMOS |
| load | boost_p 1 PMOS | xld1, xld2 | boost_p 2 PMOS |
| pcas | boost_n 1 PMOS | xcp1, xcp2 | boost_n 2 PMOS |
| ncas | boost_p 1 NMOS | xcn1, xcn2 | boost_p 2 NMOS |
| pair | boost_n 1 NMOS | xin1, xin2 | boost_n 2 NMOS |
| tail | reference NMOS | xtail | CMFB switch NMOS |
| res_tail, res_refp, res_refn | | xrt, xpr, xnr | |
| cap | | csp, ccp, xcv, ccn, csn | |

Every row has a channel of Metal2 tracks below it. Each device terminal drops a Metal3 stub
into that channel and lands on its net's track with one Via2. The tracks of each channel are
listed by hand in the script. A net that appears in more than one channel also has a Metal3 trunk
in one of two spines, at the left and right edges, and its tracks run out to that trunk. The
half-circuit 1 nets (xn1, xp1, gn1, gp1, outn, inp and the booster 1 nodes) use the left spine,
and their counterparts use the right one. vdd and vss have a 1 um trunk in both spines and
0.6 um tracks.

Inside a transistor, the sources are joined by a Metal1 comb below the active, the drains by a
Metal2 bus across the fingers, and the gates by a poly bar with a Metal1 strap above the active.
Substrate ties (ptap1, 1 x 1 um) stand in every NMOS row, and every NWell has its own ntap1 tie
to the well's net. This matters for the PMOS cascodes (body on xp1 and xp2), the boost_n input
pair (body on its tail node) and the boost_p cascodes (body on their sources). Wells of
different nets are 1.8 um apart (NW.b1).

The local references are two lists in the script (`references_p`, `references_n`) plus the
three resistors and xcv. When the references are redesigned, only those lists and the track
lists of the top, tail and resistor rows change.

## Matching

- Input pair: eight pieces of four 4/0.2 um fingers in the order ABBA ABBA, with a two-finger
  dummy at each end. The dummies have gate, source and drain on vss, so LVS drops them.
- PMOS loads: twelve pieces of two 5/0.3 um fingers, ABBA ABBA ABBA.
- NMOS cascodes: four pieces of two fingers, ABBA. PMOS cascodes: four pieces of four fingers,
  ABBA, each A or B group in its own well.
- Tail: two halves of 13 fingers, either side of the axis.
- Boosters: booster 2 is booster 1 in mirrored order, about the pair's axis. The CMFB
  capacitors are mirrored too (csp and ccp left of xcv, ccn and csn right).

Each piece is a separate PCell. Magic extracts one device per finger, and netgen merges the
parallel ones, so for example the twelve load pieces of one side match the schematic's
xld1 (w = 60 um, ng = 12).

## Kit rules and sign-off

`make layout` measures two of the kit's rules on the GDS with `kinota/layout_rules.py`. It
prints the report and writes it to `build/layout/ota_core_rules.txt`, and a missed rule fails
the build.

| Rule | Measured | Limit |
|---|---|---|
| LU.b, N+ active outside NWell to the nearest substrate tie | 16.26 um | at most 20 um |
| Metal2 space beside lines over 0.39 um | 0.300 um | at least 0.24 um |
| Metal3 space beside lines over 0.39 um | 0.300 um | at least 0.24 um |
| Metal5 space beside lines over 0.39 um | 1.000 um | at least 0.24 um |

Metal1, Metal4, the 10 um class of Metal1 to Metal5 and TopMetal2 have no line wide and long
enough to be judged.

These figures and the ones below come from `signoff run signoff/ota_core.toml` on commit
43ec2dd. DRC had zero errors in the kit's KLayout deck, and LVS matched uniquely.

| Figure | Value |
|---|---|
| ota_core.area_um2 | 19101 |
| ota_core.wiring_fF | 1374 |

| Corner | ota_gain, extracted (dB) |
|---|---|
| tt | 71.46 |
| ss_cold | 68.48 |
| ss_hot | 60.14 |
| ff_cold | 76.67 |
| ff_hot | 68.26 |

The limit is 66 dB. The ss_hot miss is the OTA's headroom and is the same on the schematic
(60.1 dB), so it is listed in `signoff/pending`. The DC gain does not see the wiring
capacitance, which is why the extracted and schematic figures agree to 0.01 dB.

On this machine `make layout` took 11 s, the DRC 10 s, LVS 1.5 s and the whole sign-off run of
`signoff/ota_core.toml` 26 s of wall time on two cores.
