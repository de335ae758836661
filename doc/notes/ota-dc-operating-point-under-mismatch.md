# DC gain bench without an operating point under mismatch

`ota_dc` measures the OTA core in the first integrator's phase-2 network at three output points,
-0.2, 0 and +0.2 V differential. A servo sets each point: a B-source compares the output
difference with vod and drives the summing nodes through 1 GH inductors, which are shorts at the
operating point and open at the 10 Hz AC point where the gain is read.

## What we saw

With the kit's mismatch sections at ss_cold (`signoff sim signoff/kinota.toml ota_dc --corner
ss_cold -j 3`, extracted core), draws 8, 9, 12, 14 and 17 of seeds 1 to 20 found no operating
point at one of their three points. Gmin and source stepping failed, the transient fallback stopped
with 'timestep too small', and every node was NaN. The deck still printed a gain from the other two
points.

The bench, not the circuit, was at fault. The same draws solve their other points with every stack
device above its Vdsat, and every failing point solves once the bench is mended (draw 12 at
-0.2 V gives 70.25 dB with the tail 45 mV and the pair 48 mV above Vdsat). With the Vdsat copies
removed from the deck, draw 12 at -0.2 V still failed, and its transient fallback then finished
without an error on a wrong point (outputs 29 mV apart instead of 200 mV, tail at 110 mV), from
which the old deck would have printed a gain.

We tried two changes on the failing points, alone and together:

| change | result |
|---|---|
| nodesets on the output pair of each point | 3 of the 5 points solved, not draw 12 at -0.2 V or draw 8 at +0.2 V |
| servo drive limited to 0.2 V | those two solved, but draw 14 at -0.2 V, which had solved before, failed |
| both | every point of every draw solved |

The servo had a gain of 20 and no limit, so a first guess with the outputs together asks for 4 V
between the summing nodes at a 0.2 V point, and the summing nodes are the input pair's gates.

## Fix

- The servo drives 0.2 tanh(100 e), where e is vod less the output difference. Near the solution
  its gain is 20 as before, and the summing nodes never move more than 0.1 V each.
- vod is a parameter. Each point is set with `alterparam` and `reset` and starts from a nodeset of
  its own output pair (vcm ± vod/2), so no point depends on the one solved before it.
- Each point is checked before its margins and gain are taken: the output difference within 2 mV
  of vod, the output common mode within 60 mV of vcm and the tail above 80 mV. The deck prints
  gain and margins only when all three points pass. A failed operating point leaves no vectors or
  NaN, and a check on those never passes. With the old servo and no nodesets, draw 12 at ss_cold
  printed no gain.

## Figures after the fix

`signoff sim signoff/kinota.toml ota_dc -j 3` (20 draws at each corner, the nominal device, and
ff_hot at 1.08 V): every point of all 106 runs solved without source stepping, no log shows a
transient operating point, and every run printed its gain. The output difference was within
0.32 mV of its target, the common mode between -2.4 and +26.7 mV from vcm, and the lowest tail
103 mV (ff_hot at 1.08 V).

The nominal figures did not move (gain 72.759, 71.181, 66.597, 76.689 and 68.785 dB from tt to
ff_hot, and every margin to the printed digit). The 15 draws at ss_cold that solved before give
the same gain, two of them within 0.004 dB (draw 4 71.2527 to 71.2528, draw 5 69.6848 to
69.6882 dB). The five that failed (draws 8, 9, 12, 14 and 17) now give 71.45, 69.19, 70.11,
71.79 and 70.69 dB, as before from their other points. Lowest gain over the draws:

| corner | lowest gain (dB) | draws below 66 dB |
|---|---|---|
| tt | 71.60 | 0 |
| ss_cold | 67.14 | 0 |
| ss_hot | 63.92 | 9 |
| ff_cold | 75.05 | 0 |
| ff_hot | 67.26 | 0 |

ff_hot at 1.08 V gives 64.04 dB. The ss_hot draws and the 1.08 V point are the headroom shortfall
of the NMOS half, which the bench now measures in every draw.
