# Held 1 on bit dipped at the clock edges

While the comparator held a 1, bit dipped once or twice a cycle. The first build's tt run of
`mod_dc` (schematic, vin_fs = 0) has its lowest held high level at 1.142 V, 0.45 ns after phi2
rises, and at ff_hot the bit dipped to about 1.10 V for 0.2 ns at each rising edge of phi1.

## Cause and fix

bit drove four select gates of the first clock driver directly, one of them a NOR with 12 um
series PMOS. When the phases switched those gates, their gate-drain capacitance kicked the bit
line, which the SR latch only holds through 2 um stacked PMOS. The clock driver now takes bit
through a 1/2 um inverter, and only that inverter's buffered copy and complement drive the
select gates (see clock-driver-device-count.md).

`mod_dc` prints `bit_high_min_v`, the lowest level of bit while it holds a 1, and `bit_low_max_v`,
the highest while it holds a 0, over the 256 counted cycles. A bit counts as held from its sampling
edge to the next one when the next bit has the same value, and only up to the falling edge of phi2
otherwise, because the next decision starts after it.

| corner | vin_fs | bit_high_min_v (V) | bit_low_max_v (V) |
|---|---|---|---|
| tt | -0.5 | 1.1953 | 0.1309 |
| tt | 0 | -0.0003 | 0.0068 |
| tt | +0.5 | 1.1942 | 0.0007 |
| ss_cold | -0.5, 0, +0.5 | 1.0747 lowest | 0.0056 highest |
| ff_hot | -0.5 | 1.3167 | 0.1418 |
| ff_hot | 0, +0.5 | 1.3168 lowest | 0.0105 highest |

All are `mod_dc` runs of the schematic with the present clock driver and comparator.

## Still open

The comparator itself still disturbs a held bit when its input is very small:

- At tt and ff_hot with vin_fs = -0.5 a held 0 rises to 0.13 and 0.14 V. At the start of each
  decision both StrongARM latch nodes fall together, and the minimum buffer inverters pass part of
  that common-mode drop into the NOR latch.
- At tt with vin_fs = 0 one counted cycle decides twice: bit falls to 0 V 1.7 ns after phi1 rises
  and returns to 1 by 2.4 ns, well before it is sampled. One buffer crosses its threshold during
  the common-mode drop and resets the SR latch before the StrongARM resolves the other way.

Skewing both buffer inverters to a low threshold (1 um NMOS, 0.3 um PMOS) cut the comparator's
own disturbance in a comparator-only deck at ff_hot (buffer output 0.04 V instead of 0.41 V for a
20 uV input), and `mod_dc` at ff_hot then gave 1.3163 and 0.0076 V. At ss_cold, however, the
latch nodes of a slow decision can sit near 0.5 V for most of phase 1, which a low-threshold buffer
does not pass. In two of three ss_cold runs the bit then changed only when phi1 fell and was caught
between levels at the phi2 edge (for example at 2.789 us with vin_fs = 0), so the skewed buffers
were taken out again. A fix has to hold the SR latch through the common-mode drop without raising
the threshold that a slow ss_cold decision must reach, for example by enabling the SR latch only
after the latch nodes have separated, or by retiming bit on the falling edge of phi1.
