# Comparator offset under mismatch, and its kick on x2

With the first build's 4/0.13 um input pair the `comparator_offset` bench gave -29.0 mV at ss_hot
(sample 18 of 20) against the 25 mV of its row, and -17.5 to +20.5 mV at tt (`signoff sim
signoff/kinota.toml comparator_offset`, schematic). The pair's area sets most of that spread.

Fix: the pair is 8/0.26 um in two fingers, four times the area. The same bench then gave -12.5 to
+12.5 mV at tt and -15.5 to +13.5 mV at ss_hot.

The larger pair kicks x2 harder when the comparator precharges at the fall of p1, just before
phi2 rises. The settle bench read the level before the step at the phi2 edge, inside that kick,
so the steps came out as +0.2485 and -0.2532 V at tt (1.28 % off, over the 1 % of the
settle_step row) although the settled levels had not moved. These figures come from the tree of
the OTA attempt in ota-headroom-attempts.md; in that tree the first pair gave +0.2496 and
-0.2498 V, and reading the level 0.5 ns ahead of phi2 gave +0.2493 and -0.2493 V. The bench now
reads it there, and with this version's OTA the steps are +0.2494 and -0.2495 V at tt. The settling time itself is measured from phi2 as
before.

The offset bench also stopped once with 'timestep too small' on clk at one tt sample; a 50 ps
step limit in its transient avoids it.
