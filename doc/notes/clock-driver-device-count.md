# Clock driver rebuilt with 84 MOS instead of 148

The first clock driver aligned each true and complement pair with weak cross-coupled inverters
and an always-on pass gate, and it delayed each phase through a tapered pair of inverters on both
branches. That came to 148 MOS, 31 % of the modulator, and every one of them is evaluated at each
time step of the whole-modulator transient.

## Design

Each phase now has the same short path:

- A NAND of the phase and the other phase's delayed complement gives the advanced phase, and a NOR
  of the inverted phase and the other phase's delayed true line gives its complement. Each drives
  its 60 fF line through a 4 um inverter, so the two advanced lines come out one gate apart only
  through the input inverter, which is sized to match.
- The NAND and NOR outputs also start two three-inverter chains to the delayed lines. The first
  inverter of each chain is narrow and sets the advance. Its width differs slightly between the
  two chains because the NOR output settles later than the NAND output.
- The DAC selects replace the second inverter of a phase-2 chain by a NAND or NOR with the bit, so
  dp, dpb, dn and dnb switch with p2 and p2b. The bit passes a 1/2 um inverter first, which keeps
  the select gates' load and their Miller kick off the comparator's output.

| block | MOS before | MOS now |
|---|---|---|
| phase 1 and phase 2 | 116 | 52 |
| DAC selects with the bit inverters | 26 | 28 |
| reset | 6 | 4 |
| total | 148 | 84 |

The whole modulator drops from 470 to 406 MOS.

## Figures

These come from our own deck of the clock driver alone (schematic), fed like the modulator bench
(100 ohm sources with 50 ps edges, 0.4 ns non-overlap) and loaded with 150 fF on p1, p1b, p2, p2b,
dp, dpb, dn and dnb and 60 fF on the advanced lines, besides the driver's own wire loads. Edges
are 10 to 90 %. A gap runs from the later of a delayed line and its complement turning off
(including dp and dn) to the earlier of the other phase's advanced pair turning on, at 50 %
crossings. The advance runs from the advanced pair turning off to the delayed pair turning off.

| corner | slowest edge, 150 fF (ps) | slowest edge, 60 fF (ps) | gap after phase 2 (ps) | gap after phase 1 (ps) | advance (ps) | worst skew, turn-off (ps) |
|---|---|---|---|---|---|---|
| tt | 104 | 95 | 160 | 221 | 133 to 170 | 27 |
| ss_cold | 172 | 131 | 176 | 196 | 198 to 273 | 42 |
| ss_hot | 172 | 142 | 177 | 197 | 204 to 274 | |
| ff_cold | 69 | 66 | 239 | 283 | 90 to 117 | |
| ff_hot | 77 | 77 | 228 | 276 | 98 to 126 | 16 |

The first driver measured 101 and 97 ps edges, 179 and 170 ps gaps and a 20 ps skew at tt in the
same deck, and 196 ps of gap at ss_cold. The gaps are smaller now but stay above the 0.15 ns that
the phases need at every corner, because the gating still holds each advanced phase back until
the other phase's delayed lines are off. At ss_cold the delayed true line rises up to 80 ps after
its complement falls, because its chain has two PMOS pull-ups in a row; that skew is on turn-on
only and costs no gap.
