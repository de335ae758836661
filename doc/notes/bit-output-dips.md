# Held 1 on bit dipped at the clock edges

While the comparator held a 1, bit dipped once or twice a cycle. The first build's tt run of
`mod_dc` (schematic, vin_fs = 0) has its lowest held high level at 1.142 V, 0.45 ns after phi2
rises, and at ff_hot the bit dipped to about 1.10 V for 0.2 ns at each rising edge of phi1.

## Cause

Two paths pulled on the SR latch output, which only has 2 um stacked PMOS to hold it up:

- bit drove four select gates of the first clock driver directly, one of them a NOR with 12 um
  series PMOS. When phase 2 switched those gates, their gate-drain capacitance kicked the bit line.
- At the start of each decision both StrongARM latch nodes fall together before one of them
  recovers. The minimum buffer inverters on those nodes have a threshold near mid-supply, so both
  buffer outputs rose part way into the NOR latch, and the held side sagged. In the comparator
  alone at ff_hot with a 20 uV input the buffer output rose to 0.41 V.

## Fix

- The clock driver now takes bit through a 1/2 um inverter, and only that inverter's buffered copy
  and complement drive the select gates (see clock-driver-device-count.md).
- The comparator's buffer inverters are skewed to a low threshold (1 um NMOS, 0.3 um PMOS), so
  they switch only once a latch node has really fallen. With the same 20 uV input at ff_hot the
  buffer output now rises to 0.04 V, and a 1 mV decision at ss_cold is not measurably slower.

`mod_dc` prints `bit_high_min_v`, the lowest level of bit while it holds a 1, and `bit_low_max_v`,
the highest while it holds a 0, over the 256 counted cycles. A bit counts as held from its sampling
edge to the next one when the next bit has the same value, and only up to the falling edge of phi2
otherwise, because the next decision starts after it.

| corner | bit_high_min_v (V) | bit_low_max_v (V) | run |
|---|---|---|---|
| tt | 1.1937 | 0.0057 | `mod_dc`, schematic |
| ff_hot | 1.3163 | 0.0076 | `mod_dc`, schematic |

Each figure is the worst over vin_fs = -0.5, 0 and +0.5.
