# OTA gain at ss_hot: attempts so far

The OTA core in cells/ota.spice still sets its local references with rppd drops fed from
0.5 um mirrors. At ss_hot the PMOS cascode at the high output sits 81 mV below Vdsat and
`ota_dc` gives 60.1 dB against the specification's 66 dB (schematic). The other corners pass
(68.3 to 76.7 dB). This note keeps the attempts that did not reach the design, so that the next
one starts from their figures.

## Attempt 1: references at the stack's density, stack resized

Built on a branch of this version, with the boosted switches in, and measured with
`signoff sim signoff/kinota.toml BENCH --corner CORNER` (schematic).

What was changed:

- Stack devices sized for gm/ID 17 to 20 at ss_hot, in 5 um fingers: tail 520/1 um, input pair
  80/0.2 um, NMOS cascodes 60/0.2 um, PMOS cascodes 120/0.13 um, loads 130/0.2 um.
- The tail copies a 20/1 um unit whose drain is held at the tail drain by a replica of the input
  device gated by vcmi, so the tail carries 260 uA at every corner (229 uA before).
- vcmi, refn and refp from self-cascodes (a diode at the stack's density over a triode device on
  the same gate), and vbref from a load unit under a PMOS cascode replica.
- `ota_dc` printed each device's Vds - Vdsat from node voltages, with Vdsat taken from bench
  copies of the stack devices at the same terminal voltages, so that no probe enters the core.
- The wide cascodes loaded the boost amplifiers, whose loops then crossed over at 96 MHz
  (boost_n) and 145 MHz (boost_p), below the second integrator's 0.36 GHz. The settle step took
  9.2 ns at tt (overshoot of +1.45 % at 6 to 7 ns, then a slow doublet). The boosters were made
  about four times stronger (boost_n tail 35 uA, boost_p tail 20 uA) and the NMOS cascodes
  narrower, which brought settle to 3.77 ns at tt.

| corner | gain_db | tail | pair | NMOS cascode | PMOS cascode | load |
|---|---|---|---|---|---|---|
| tt | 74.5 | 19.5 | 14.7 | 89.4 | 169.9 | 53.3 |
| ss_cold | 74.5 | 1.8 | 32.0 | 146.8 | 120.4 | 22.9 |
| ss_hot | 67.9 | 19.0 | 12.0 | 26.2 | 15.9 | 45.6 |
| ff_cold | 78.0 | 24.8 | 13.1 | 130.5 | 311.8 | 56.2 |
| ff_hot | 68.5 | 49.2 | -0.3 | -5.7 | 177.9 | 106.6 |

Margins are Vds - Vdsat in mV, the smallest over the outputs at -0.2, 0 and +0.2 V. The shares
held to were tail 20, pair 15, NMOS cascode 10, PMOS cascode 15 and load 30 mV. The kit's Vdsat
stays near 0.14 V at 100 C even in weak inversion, so the NMOS half has only about 50 mV to
share at ss_hot and ff_hot. The triode references gained about twice as much drop with
temperature as Vdsat did, which is why the tail's share is missed at ss_cold and the pair's at
ff_hot.

Why it was not taken into the design:

- Power: the whole modulator drew 1.888 mW at tt (`mod_dc`, vin_fs = 0.5), over the
  specification's 1.8 mW. The boosters alone went from about 120 to about 410 uA for both cores.
- `ota_ac` found no operating point at ss_cold without starting guesses for the new reference
  nodes, so ota_pm gave no value there.
- The common-mode loop gain printed by `loops` fell to 3.6 dB (phase 2) and -4.4 dB (phase 1) at
  ff_hot, 4.0 and -0.9 dB at ff_cold, against 9.3 and 6.0 dB at tt. A 120 fF CMFB capacitor
  raised it by about 5 dB but slowed the second integrator's loop from 417 to 345 MHz.
- One `mod_dc` run at tt (vin_fs = -0.5) stopped with 'timestep too small' on phi1.

The next attempt should keep the first build's small cascodes, which let the boosters stay small,
and take the headroom from the references alone: a reference with a constant part plus a part
proportional to temperature would follow Vdsat at all five corners.
