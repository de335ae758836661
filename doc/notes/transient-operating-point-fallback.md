# AC benches on a transient operating point

When ngspice finds no operating point by gmin and source stepping, it falls back to a transient
one without stopping (the kit notes warn of it). For the AC benches that is a wrong answer, not a
slow one: the OTA copies hang on 1 GH inductors and 10 Gohm sensing resistors, which a short
transient cannot settle, so each copy is left wherever the ramp put it.

## What we saw

- `loops` at the crossing ff, 100 C, 1.08 V (ff_hot_low in crossings/kinota.toml) did not finish
  within its 10-minute time-out. All 14 operating points fell back, and the first transient one
  stopped with 'timestep too small' and left every node at NaN. The cause was the bias generator's
  amplifier and mirror, which the bench opens at mid code: alone they miss the operating point at
  that crossing, and their fallback takes the whole deck with it. Both OTA copies on their own
  converge there by gmin stepping.
- `ota_ac` at ss_cold fell back in the recorded CI run of 7dfc684 and still printed a margin,
  81.92 deg. Printing that deck's operating point showed the four cores apart from each other:
  tails at 9, 114, 82 and 60 mV against 145 mV, one output pair 50 mV apart, summing nodes from 0.45
  to 0.59 V. That ota_pm figure was therefore taken on a wrong operating point.
- With nodesets for the OTA copies only, `loops` at ff_hot_low finished, but its transient operating
  point had tails at 0.24 V and outputs at 0.67 to 0.68 V. The margins it gave (73.3, 90.2, 96.7,
  70.1 deg) are not figures of the design.

The nodesets that the benches carried came from the first build's OTA (summing nodes 0.63 V,
cmc 0.71 V, xp at 0.93 V whatever the supply). Which set converges is brittle: one set with vcmi
and the tail among the guesses converged at ss_cold but not at ff_cold.

## Fix

- Both benches take their nodesets from the present OTA at tt, with the PMOS side given from vdd
  (gp at vdd - 0.64 V, xp at vdd - 0.2 V, cmc at vdd - 0.44 V), and `loops` also guesses the bias
  generator (vres 0.6 V, pgate vdd - 0.41 V, vbn 0.28 V). With these, every operating point of both
  benches converges by gmin stepping at the five corners and at the six crossings. We checked it
  by printing each deck's operating point, and no run log of `make crossings` (which also runs
  the five corners) shows a transient operating point.
- Both benches solve the operating point first and print it per copy: output common mode against
  vcm, output difference and tail voltage (and vres against vbg in `loops`). If a copy's output
  common mode is more than 60 mV from vcm, its outputs are more than 5 mV apart, or its tail is
  below 80 mV, the bench prints no margin, so the row fails instead of passing on a wrong point. A
  copy of the ss_cold deck with the old nodesets tripped the check.

## Figures after the fix

`signoff sim signoff/kinota.toml ota_ac -j 5` (OTA core extracted): pm_deg 82.77 (tt), 81.76
(ss_cold), 83.21 (ss_hot), 83.04 (ff_cold), 83.40 (ff_hot). Only ss_cold moved, from 81.92 deg.
`signoff sim signoff/kinota.toml loops -j 3` (schematic) gives every figure at the five corners
as before, to the printed digit. At ff_hot_low, `loops` now gives boost_n_pm 62.6, boost_p_pm
87.2, cmfb_pm 106.4 and bias_pm 70.1 deg, and CM loop gain at 100 Hz of 10.0 dB (phase 2) and
-0.2 dB (phase 1).
