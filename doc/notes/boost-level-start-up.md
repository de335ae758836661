# Boost level too slow from zero

The first stress bench ramped the supply in 20 ns and released rst four cycles later. At ff_cold
the boost level of each integrator had reached only 0.26 V after 125 ns, so the boosted gates
never turned on before or after reset release (schematic).

Cause: the boost level is a 2 pF node fed by 30 uA, less what the drivers draw, and that
current is mirrored from the bias generator, which itself needs 0.2 to 0.5 us after a fast ramp
to start (a 500 ns run of the same bench at ss_cold, schematic).

Fix: a diode-connected NMOS from vdd (xquick) lifts the boost level to a threshold below the
supply within a few nanoseconds and turns off once the two-diode stack has taken over. The
branch now carries 40 uA and the level is decoupled by 1 pF, which is enough because the
drivers draw from it through their small charging devices over the whole off phase, not at
the edges.

The same run showed the clock phases overshooting the supply at their edges, p1b reaching
1.367 V at ff_cold for about 20 ps. Every device on a phase line sees that, boosted or not, so
the stress bench leaves the clock lines out and counts only the terminal pairs that touch a
node the boost lifts.
