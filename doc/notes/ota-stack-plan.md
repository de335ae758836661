# OTA stack, fourth attempt: plan

We keep the telescopic stack and its sizes, and change three things around it. boost_n gets more
DC gain from a smaller output branch, boost_n's reference refn is taken from vcmo by a ratio of
two rppd instead of the trimmed unit current over one rppd, and boost_p's cascode bias bcp is
raised. The ota_core ports stay as they are. The `ota` block gains vcmo as a port, so `loops`,
which instantiates `ota` directly, passes vcm to its two copies. Every figure below is from the
schematic, from `ota_dc` with a few extra node prints and from `signoff sim` with copies of the
candidate cells outside cells/.

## What limits the gain today

- The spread comes from the NMOS half's references, not from the offset of boost_n. In the worst
  draw at ss_hot (seed 13, 63.1 dB) refn sits at 0.366 V against 0.319 V nominal, the unit
  current in bp is 11.5 uA instead of 10 uA (xbd and xbn1 are 2/0.5 um), and xn1 is only 13 mV
  from refn. refn is a PMOS copy of bp into rppd, so it carries the unit mirrors' mismatch as well
  as the resistor corner.
- With refn held at a fixed 0.30 V the NMOS cascode's spread drops to 9 mV, but the gain still
  spans 64.7 to 67.5 dB over 20 draws and follows the tail node. When the tail rises (0.176 V in
  seed 13) the input pair goes into triode, so the pair's drain must follow the tail.
- The ceiling near 67 dB is boost_n's DC gain, 31.3 dB at ss_hot. Its output conductance is
  1.5 uS, of which 1.0 uS is the PMOS mirror at 0.26 V of Vsd and 0.5 uS the cascoded side.
- At ff, 100 C, 1.08 V boost_p has only 16 dB, because bcp leaves its cascode and input pair near
  triode. Moving refn from 0.28 to 0.32 V changes the gain there by 0.2 dB only (64.2 to
  64.4 dB), so the PMOS side, not the NMOS half, sets that crossing.

## Change

| device | today | planned | reason |
|---|---|---|---|
| ota xnp | PMOS 6/0.5 um from bp into refn | removed | refn no longer follows bp |
| ota xnr | rppd 0.5/54.8 um, refn to vss | xna 0.5/134 um vcmo to refn, xnb 0.5/66 um refn to rtail | refn = rtail + 0.33 (vcmo - rtail) |
| ota xrt | rppd 0.5/30 um | 0.5/21.5 um | now carries the divider's 4.3 uA as well |
| ota xcpd | PMOS 1/1 um | 2.2/1 um | bcp 0.36 V at ss_hot (0.22 today), 0.45 V at ff, 100 C, 1.08 V |
| boost_n xt | 3.6/0.5 um, 6 uA | 5.4/0.5 um, 8.7 uA at ss_hot | input gm up 1.4 times |
| boost_n xsa, xsb | 1.5/0.5 um | 1.4/0.5 um, 6.2 uA at ss_hot | output branch from 3.6 to 1.75 uA |
| boost_n xca, xcb | 4/0.13 um | 2.4/0.13 um | same density at the lower branch current |
| boost_n xma, xmb | 4/0.5 um | 2/0.4 um | mirror gate pole above today's, for settling at ss_cold |

The ratio uses no trimmed current, so refn follows the resistor corner only through rtail, and
the divider's 4.3 uA into rtail does not follow bp, so rtail moves with only about 70 % of a bias
or resistor error. When rtail rises, xn rises by two thirds as much, so the pair loses a third
of the rise and the NMOS cascode two thirds. The divider draws about 4.3 uA a core from the vcm
reference, not from vdd. boost_n's gain at ss_hot rises from 31.3 to 37.1 dB (output conductance
1.06 uS). Each core draws about 10 uA less from vdd without xnp, and each boost_n about 1 uA
less (tail plus both branches, 12.2 against 13.2 uA at ss_hot).

## Headroom at the output low (point -0.2 V), nominal

| corner | output low | tail Vds / Vdsat | pair | NMOS cascode | above the three Vdsat |
|---|---|---|---|---|---|
| ss_hot | 0.508 V | 0.153 / 0.148 | 0.157 / 0.148 | 0.198 / 0.148 | 64 mV (today 57) |
| ff, 100 C, 1.08 V | 0.512 V | 0.145 / 0.151 | 0.157 / 0.155 | 0.210 / 0.161 | 46 mV (today 43) |

Over 20 draws at ss_hot the margins span tail -2.6 to 23.8 mV (standard deviation 7.1), pair
-11.6 to 22.7 (8.7), NMOS cascode 19.2 to 50.1 (8.8) and PMOS cascode -15.0 to 35.8 (12.5). At
ff, 100 C, 1.08 V they span -11.8 to 11.1, -18.6 to 15.3, 18.0 to 49.7 and -14.6 to 30.7 mV.
Today's extracted core has deviations of 10.5, 12.6, 22.3 and 10 mV at ss_hot.

## Expected figures (schematic)

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff, 100 C, 1.08 V |
|---|---|---|---|---|---|---|
| gain_db, nominal | 76.1 | 74.9 | 70.6 | 79.8 | 74.1 | 70.7 |
| gain_db, 20 draws | | | 69.1 to 70.8 | | | 69.7 to 71.2 |
| boost_n_pm_deg | 51.0 | 52.0 | 53.3 | 49.2 | 52.0 | |
| boost_p_pm_deg | 71.2 | 75.5 | 75.3 | 66.8 | 69.0 | |
| settle time_ns | 3.77 | 4.87 | 3.61 | 3.44 | 4.51 | |

Side by side on the same machine, today's cells give 4.01, 3.09, 4.01, 3.71 and 5.03 ns of
settling (tt, ss_cold, ss_hot, ff_cold, ff_hot), and `loops` gives boost_n 57.9 to 62.8 deg and
boost_p 67.6 to 76.1 deg. The CMFB rows move by less than 1 dB and 1 deg. Today's design on the
extracted core has 72.8, 71.2, 66.6, 76.7 and 68.8 dB of gain at the five corners and 64.0 dB at
ff, 100 C, 1.08 V. Over six mismatch draws at ff_hot (seeds 1 to 6) the new cells settle in 4.48 to 4.72 ns.

We expect the extraction to add about 0.2 ns at ff_hot, as it does today (5.03 to 5.20 ns).

## Risks

- Settling at ss_cold. Today's design already shows a slow tail there (the step reaches the
  0.5 % band at 3.5 ns and drifts to -0.38 % by 5 ns), and it grows with boost_n's gain. With
  the mirror at 2.4/0.5 um the same change gives 70.9 dB at ss_hot but 5.12 ns at ss_cold, and
  with a 9 uA tail alone (branch as today, 68.1 dB) still 4.60 ns. The shorter mirror gives
  4.87 ns. If ss_cold is still too close to 5.5 ns after the build, we give back some boost gain
  (7.5 uA tail, sinks 1.3 um), which we have measured at 70.3 dB on the 2.4/0.5 um mirror.
- boost_n's phase margin falls to about 49 deg at ff_cold (57.9 today), because its input gm is
  higher.
- In one of the six ff_hot draws the step is 1.35 % short, against the 1 % of settle_step, which
  is judged at nominal only. It was 1.33 % with the 2.4/0.5 um mirror, so we read it as the step's
  own mismatch, but today's cells were not run with these seeds.
- The drawn core needs about 137 um more of 0.5 um rppd and loses xnp. The boost_n devices shrink.
- The ss_cold draws without an operating point in `ota_dc` must be rechecked, because refn no
  longer depends on bp.

## Tried and left out

- refn from vcmo to vss alone. The NMOS cascode's spread is small, but the pair follows the tail
  (lowest of 20 draws 67.9 dB with a 36.6 dB boost_n, 64.7 dB with today's).
- The unit mirror without mismatch (an ideal 10 uA into a 20/5 um mirror) gives a lowest draw of
  65.2 dB with today's boosters, so enlarging it is not worth its area.
- boost_n cascodes at 0.2 um give 0.5 dB less, and cascodes 1.2 um wide 1 deg less margin.
- boost_n at a 6 uA tail with a halved branch gives 70.3 dB at ss_hot but settles in 5.19 to
  5.29 ns there.

## After review

The design review found that the planned boost_n tail (8.7 uA) carries more than each sink
(6.2 uA), so the fold overloads on the settle step's input error and the boost loop opens for a
while. It also asked for the nominal and the mean of the draws from one bench on one netlist,
with the cells before the change run on the same seeds, and for every loop margin at the five
corners and at ff, 100 C, 1.08 V. The build keeps the divider, xrt and xcpd, with the divider at
140/60 um instead of 134/66 um, and keeps boost_n's tail, cascodes and mirror. Its sinks now carry
1.13 to 1.22 times the tail, and its inputs are 8/0.13 um. The boost_n gain of this plan is not
reached that way. The figures and the rows that are still missed are in "OTA gain at ss_hot:
attempts so far", section "Attempt 4".
