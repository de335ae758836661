# Mid-rail transmission gates are far slower than planned

The plan sized the CMOS switches from ss_cold on the assumption that both devices have about
0.15 V of overdrive at 0.6 V. On this kit they have none. A 0.6/1.2 um gate measures 9 kohm at
0.6 V at tt and 48 kohm at ss_cold (153 kohm at its worst point, 0.53 V), from a DC sweep of
the switch alone. The source sits at 0.55 to 0.63 V, so the body effect lifts the NMOS
threshold to about the gate overdrive that is left.

With those switches the `settle` bench at tt gave a step of 0.1965 V instead of 0.25 V and
7.2 ns to 0.5 %, because Cs2 neither charged fully in phase 1 nor gave up its charge in phase 2.
Widening the sampling switches to 6/12 um in the first integrator and 4/8 um in the second
brought tt to 0.2496 V and 4.44 ns, but ss_cold stayed at 7.16 ns and ss_hot at 6.75 ns.

## Fix

Every switch with both terminals between 0.45 and 0.75 V is now a single NMOS on a
bootstrapped gate (cells/bootgate.spice). A capacitor charges to the boost level while its
phase is low and then stands on the switch's reference, so the gate sits about 0.85 to 0.9 V
above that reference whatever the corner. The input switches and the x1 switches get a driver
each, because their reference is the sampled signal. The other switches share two drivers per
integrator, whose capacitors stand on a copy of vcmi:

| gate | phase | switches |
|---|---|---|
| gsp, gsn | p1 | input (first integrator) or x1 (second integrator) onto Cs |
| g1a | p1a | right plates to vcmi; Cd2's left plate to vcm (second integrator) |
| g2a | p2a | right plates to the summing nodes; Cs2's left plate to vcm (second integrator) |

Cs2's left plate used to reach vcm through the two DAC gates with hi = lo = vcm. It now takes
one boosted switch on g2a, and Cd2's vcm sample moved from p1 to g1a. Both plates sit at vcm
there, so the earlier edge carries no signal-dependent charge. The DAC gates between the
references, Cr's small gates and the reset gates stay CMOS.

| corner | settle before (ns) | settle now (ns) | step (V) |
|---|---|---|---|
| tt | 4.44 | 3.48 | 0.2494 |
| ss_cold | 7.16 | 4.79 | 0.2490 |
| ss_hot | 6.75 | 3.72 | 0.2487 |

Figures from `signoff sim signoff/kinota.toml settle`, schematic, with the OTA core as it was
before its rework. The whole modulator still converts: `mod_dc` prints mean errors of 0, 0 and
0.0078 FS at -0.5, 0 and +0.5 FS at tt, and 0 at all three inputs at ss_cold (schematic).

## Boost level and device voltages

Each integrator makes its own boost level from two NMOS diodes on 40 uA mirrored from its
core's bias, and its own vcmi copy for the shared drivers' bottom plates, five replica units
on 50 uA, so that the core's vcmi replica carries no switching charge. The boost level lies
below the supply at every corner, so no gate is lifted by more than about 1 V. The `stress`
bench starts the whole modulator with every boost capacitor discharged, releases rst after
four cycles and prints the largest gate-source, gate-drain or drain-source voltage on any
device that touches a boosted node:

| corner | largest device voltage (V) | boost level at rst release (V) |
|---|---|---|
| tt | 1.178 | 1.031, 1.038 |
| ss_cold | 1.205 | 1.000, 1.010 |
| ss_hot | 1.106 | 0.953, 0.964 |
| ff_cold | 1.176 | 1.031, 1.036 |
| ff_hot | 1.075 | 0.913, 0.917 |

The largest value lies inside one of the second integrator's drivers at four corners, and
across the first integrator's input switch at ff_hot.

## Cost

The boosted gates add 80 MOS (eight drivers of eight and two references of eight) and take 28
out of the switch networks. A 1 us run of the `mod_dc` deck at tt took 204.6 s against 181.6 s
with the previous switches, both run at the same time on one machine (12,668 against 12,010
time points), a ratio of 1.13.
