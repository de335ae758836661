# Bias generator held a second, high-current operating point at ff, 1.08 V

At the fast process with bcs rppd and a 1.08 V supply, 5 of 20 fixed-seed mismatch draws
(samples 6, 13, 15, 17 and 19) had a second operating point beside the regulated one: iota1,
iota2 and imon near 100 uA at -20 and 100 C, +656 to +986 % after trim against the
specification's +-6 %. An operating point from no starting guess found it in those draws, and so
did the end of a 100 us supply ramp (iout_ratio up to 11.96 against 0.8 to 1.2). The same draws
regulated at 1.2 V, and at 27 C and 1.2 V they read 11.1 to 11.2 uA at the mid code, inside the
range that production trim accepts.

The project's rows had not run there: `bias_trim` runs its 20 draws at the five locked corners,
where the fast process has 1.32 V, and the crossings ran the nominal die only.

## Cause

The error amplifier's tail (xm5) copies vbn, which xtail makes from the pass gate, so the tail
grows as the pass gate falls. Its mirror diode xm3 (2/4 um) was sized to the pass device's
density at half the regulated tail, so that it sits at the pass gate voltage. In the high state
(ff, -20 C, 1.08 V, sample 6) the tail carried 13.8 uA, xm3 took half of it at 0.84 V
source-gate, and its node fell to 0.24 V, 3 mV above the tail node: xm1, with vres at 1.04 V on
its gate, was in triode with 3 mV across it, and xm2, at 0.36 V gate-source and 19 mV
drain-source, sank the 6.9 uA that xm4 sourced with the pass gate at 0.26 V. That pass gate
keeps the tail copy large: a second equilibrium. The start-up circuit only guards the
zero-current state (sense was 2 mV, its device off).

Within the 20 draws the high state needed a low supply: at 1.10 V four of the five draws still
had it at -20 or 100 C, at 1.14 and 1.2 V none.

## Fix

xm3 and xm4 are 2.8/2.8 um: twice the W/L on the same 8 um2 of gate, so their mismatch and
the mirror pole stay as they were. The diode now sits 35 to 50 mV above the pass gate, which
costs -0.8 to -3.1 mV of systematic offset at the nominal die across the corners (+0.2 to
+1.7 mV before), trimmed out at 27 C.

Other mends were tried on the same draws:

- 4/2 um (four times the W/L) also removed the state, with -1.9 to -5.9 mV of offset and 0.103 %
  of imon drift over 5 C at tt, over the 0.1 % that the trim window allows.
- Gating the tail copy's source switch from vres (so the copy shuts as vres rises to the supply)
  also removed it and kept the offset, but the amplifier and its tail still latch when vres is
  held 20 to 60 mV above vbg, and at ss, -20 C, 1.08 V the switch passed the tail with only 0.48 V of gate
  drive. The fix relied on vres leaving that range.
- Degenerating the tail copy with rppd was estimated by hand, not simulated: in weak inversion
  it bounds the copy's growth only to a few times its regulated current, for a resistor of
  several times the reference resistor's length.

## Runs

All on the schematic, commit 4b9fbd9.

- `signoff sim signoff/kinota.toml bias_trim --samples 20`: `bias_trim` and `bias_one_state`
  -2.38 to +2.13 % at the five corners; `bias_trim_low_supply` and `bias_one_state_low_supply`
  -2.25 to +2.24 % at ff, 1.08 V, -20 and 100 C. Every draw of the second solve (from vres 40 mV
  under the supply, pass gate 0.26 V, vbn 0.6 V, tail and mirror nodes 0.24 V) gave the same
  error as the first within 0.01 % of the target (140 pairs).
- `signoff sim signoff/kinota.toml bias_start`: 0.897 to 1.124 at the five corners and both
  ramps; `bias_start_low_supply` 1.090 to 1.134 in the 40 draws.
- `signoff sim signoff/kinota.toml loops`: `bias_pm` 63.6 to 72.0 deg (60.8 to 69.8 before).
- Decks outside the project's benches, with the kit's mismatch sections and the same seeds
  (fast process with bcs rppd unless named):
  - operating points from the high-state starting guesses at -20 and 100 C found only the
    regulated state in all 20 draws at 1.08, 1.0, 0.9, 0.85 and 0.8 V (before: samples 6, 13,
    15, 17 and 19 at 1.08 V, and 34 of the 40 pairs of draw and temperature at 1.0 V);
  - the 100 us ramp ended regulated in 60 draws at 1.08 V, -20, 27 and 100 C, and in 20 draws
    at ss with wcs rppd and at tt, 1.08 and 1.32 V, -20 and 100 C;
  - the 20 and 100 us ramps into both OTA cores and boost references (schematic) ended
    regulated in all 20 draws at 1.08 V, -20 and 100 C, ratio 1.086 to 1.131 at the mid code.

## The settle crossing

The settle bench at ff, 100 C, 1.08 V had fallen back on a transient operating point through
three recorded attempts on the OTA side (pending as `crossings`). With this generator it finds
its operating point there and gives 4.58 ns (`make crossings` on commit 561cf68, every row met
at all six crossings). With the generator of f010991 and the same extracted core, the same
command (`signoff sim crossings/kinota.toml settle --corner ff_hot_low --samples 0`) still fell
back on a transient operating point, so the change of the mirror is what mended it.
