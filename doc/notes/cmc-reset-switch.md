# CMFB control node did not settle within the reset at ss_cold

The reset switch from cmc to vbref (xs9 in cells/cmfb.spice) was a 0.3/0.6 um transmission gate.
Both of its terminals sit near 0.6 to 0.75 V, where a CMOS gate at 1.08 V has almost no overdrive,
and it measured 100 to 300 kohm at ss_cold against about 0.45 pF on cmc, 45 to 135 ns, longer than
the four cycles (62.5 ns) of reset that the benches give.

Fix: xs9 is 1.4/2.8 um, a factor of 4.7 in width, so about 20 to 65 kohm at ss_cold and 10 to
30 ns on cmc. These resistances are scaled from the 0.3/0.6 um figures, not measured again. The
switch stays a plain transmission gate, because a bootstrapped gate has no charge while rst is
held from power-up.

The refresh switches (xs1 to xs8) stay 0.3/0.6 um transmission gates. They move only the 20 fF
refresh capacitors, and in steady state no charge moves through them, so an incomplete transfer
only slows the correction of a common-mode error over the following cycles.
