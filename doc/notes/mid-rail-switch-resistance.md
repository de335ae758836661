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
| tt | 4.44 | 3.54 | 0.2494 |
| ss_cold | 7.16 | 4.82 | 0.2490 |
| ss_hot | 6.75 | 3.94 | 0.2487 |

Figures from `signoff sim signoff/kinota.toml settle`, schematic, with the OTA core as it was
before its rework.
