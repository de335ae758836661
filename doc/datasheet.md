# KINOTA datasheet

KINOTA is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator
for the baseband of a Mobile WiMAX receiver (1.25 MHz channel, 0.625 MHz band). It runs from
1.2 V in IHP SG13G2 at a 64 MHz two-phase clock and delivers one bit per cycle. The behavioural
model, with its parameters from block runs at each corner, gives 67.1 to 67.4 dB SNDR at -6 dBFS
over the band against the 62 dB that is specified. A small synchronous block, kinota_ctrl, holds
the reset and the trim code. The OTA core is drawn, and every figure of a bench that contains it
comes from its extracted layout with the other blocks as schematics. The results table gives the
source of each row.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | analog in | differential input around vcm, full scale +-0.6 V differential |
| vrefp, vrefn | analog in | DAC references, 0.9 V and 0.3 V (full scale FS = 0.6 V) |
| vcm | analog in | common mode of inputs and outputs, 0.6 V; also feeds each OTA core's refn divider, about 4 uA DC per core |
| vbg | analog in | bias reference, 0.6 V |
| phi1, phi2 | clock in | two-phase non-overlapping clock, 64 MHz, at least 0.4 ns apart |
| rst | digital in | high clears both integrators (summing nodes to vcmi, outputs to vcm) |
| trim3..trim0 | digital in | bias trim code, 8 is nominal |
| bit | digital out | 1 means +FS, valid from shortly after phi1 rises until the next phi1 |
| imon | analog out | copy of the trimmed OTA bias current (10 uA target), held near 0.5 V by the tester |

The control logic kinota_ctrl (below) sits beside the analog block and drives its rst and trim
pins. Its own pins are these.

| pin | direction | description |
|---|---|---|
| clk | digital in | phi1 of the modulator |
| por_n | digital in | power-on reset, low resets the logic at once; its release is synchronised |
| trim_in[3:0] | digital in | trim code from production trim, loaded while rst is high |
| rst | digital out | to the analog block's rst |
| trim[3:0] | digital out | to the analog block's trim3..trim0 |

## Operation

In phase 1 the first integrator samples the input on Cs1 and the second samples x1 on Cs2. The
comparator decides on x2 at the rising edge of phase 1 and its SR latch holds the bit. In phase 2
both integrators integrate: Cs1 is switched to vrefp or vrefn according to the bit, and the second
integrator's DAC capacitor Cd2 does the same. The switches on the summing-node side open about
150 ps before the input-side switches (bottom-plate sampling).

Every switch whose terminals sit at mid-rail (input and x1 sampling, the summing-node side, vcmi
and vcm) is a single NMOS on a bootstrapped gate. Its driver charges a MIM capacitor to a boost
level of about 1.0 V while the switch is off and stands it on the switch's own node (the input
switches) or on a buffered copy of vcmi (the shared groups) while it is on, so the gate sits about
0.9 V above the channel at every corner. Each integrator makes its own boost level from two NMOS
diodes below the supply. That keeps the boosted switches under 1.32 V, and in each driver
(`cells/bootgate.spice`) every terminal pair that includes the capacitor's top plate x or the
gate group (row `switch_stress`). The driver's other pairs are not held there. At every rising
edge of its clock, xtop joins x to the gate group before xref has lifted the capacitor's bottom
plate y, so for a short time y is pulled below ground, xbottom's drain junction is forward biased,
and xon (gate to source) and xhold (gate to drain) see more than 1.32 V. `switch_stress` does not
read those pairs, and the specification sets no device voltage rating. The DAC switches
between the references, the reset switches and the small Cr switches are CMOS transmission gates.
The boost capacitors charge while rst is held with the clocks running, so rst must be held for at
least four clock cycles after the supply and the clocks are up.

The OTA core of each integrator is a telescopic NMOS-input stage biased near weak inversion with
260 uA in its tail. Each of its four cascode gates is driven by a folded-cascode boost amplifier
(PMOS input for the NMOS cascodes, NMOS input for the PMOS cascodes). A replica input device over
an rppd sets the input common mode vcmi so that the tail drain sits near 0.2 V at every corner,
and the NMOS boosters' reference refn divides vcm down to that rppd's top, so that it carries no
trimmed current. Every bias mirror is 1 um long, which keeps the references' mismatch spread small.
Switched-capacitor CMFB (60 fF averaging, 20 fF refresh capacitors) drives the PMOS load gates.

## Control logic

kinota_ctrl (`rtl/kinota_ctrl.sv`) is a reset sequencer and the trim register, 11 flip-flops. While
por_n is low, rst is high and trim holds the mid code 8, without a clock. The release of por_n
passes a two-flop synchroniser, and rst falls on the 16th rising phi1 edge after the release, the
two synchroniser edges included, so every stage clocked by phi1 sees rst high on 16 edges. trim
loads trim_in at every edge while rst is high, including the one on which rst falls, and holds
that code afterwards, so a new code takes effect with the next reset.

| row | figure | source |
|---|---|---|
| `logic_bench` | 0 failed checks of the self-checking testbench against its reference model | `signoff sim signoff/kinota.toml logic`, RTL in Icarus |
| `logic_reset` | 0 unknown outputs after por_n first falls, from an all-X start | same run |
| `flow_setup` | 11.309 ns worst setup slack (slow corner, 1.08 V, 125 C, 5 % derate) | `signoff sim signoff/kinota.toml flow`, routed |
| `flow_hold` | 0.094 ns worst hold slack (fast corner, 1.32 V, -40 C, 5 % derate) | same run |
| `flow_route` | 0 detailed-route violations | same run |
| `flow_gate` | 0 failed checks of the same testbench on the routed gate netlist, zero delay | same run |

The stock flow of the kit places the block on a 9285 um2 die with 50 cells (947 um2, 11
flip-flops and 16 hold buffers); OpenROAD's power estimate at its default activity is 0.11 mW,
which the `power` row, a transistor figure, does not include. In `mod_dc` the logic runs in Icarus
through d_cosim and drives rst and the trim pins through bridges with a flip-flop's delay and a
1 kohm output resistance (`doc/notes/control-logic-in-mod-dc.md`). The `stress` bench keeps its
own 4-cycle reset, the shortest the analog block allows.

## Trim

Production trim measures imon at 27 C and 1.2 V with the mid code 8 and picks the code whose
predicted current (56 + code) / 64 of the reference is nearest to 10 uA (`kinota.trim.choose_code`).
The code is loaded through trim_in during reset and held across supply and temperature. Each step
is 1.6 %, and the range is -12.5 % to +11 %.

On the tester, `python3 -m kinota.production_trim --imon 9.87e-6` prints the code (here 9, or 1001
on trim3..trim0) with its predicted current and error. The reading must be taken within 5 C of
27 C and within 0.06 V of 1.2 V, where the bias current moves by less than 0.1 % on the schematic
(-0.019 %/K and -0.43 %/V, and +0.075 % at 1.08 V: iota1 and iota2 at the mid code in `signoff sim
signoff/kinota.toml bias_trim --corner tt --at temp=22,27,32 --at vdd=1.08,1.14,1.2,1.26 --samples
0` on commit 4b9fbd9; imon is a third copy from the same pass gate). A part whose current at the
mid code lies outside 8.95 to 11.53 uA cannot be brought within half a step of 10 uA and is
refused with an error, as are a missing, negative or unreadable reading and a code outside 0 to
15.

The bias generator has one operating point. `bias_trim` solves each trimmed point a second time
from starting guesses near a high-current state (vres 40 mV under the supply, pass gate 0.26 V,
vbn 0.6 V), and the project's rows `bias_one_state` (20 draws at every corner),
`bias_trim_low_supply`, `bias_one_state_low_supply` and `bias_start_low_supply` (20 draws at ff
with bcs rppd, 1.08 V, -20 and 100 C, the last after the 100 us supply ramp) hold it to the
limits of `bias_trim` and `bias_start` (`doc/notes/bias-second-operating-point.md`).

![Bias current against trim code](trim_codes.png)

The plot shows iota1 at every code at 27 C and 1.2 V on the schematic, for the slow process with
wcs rppd, typical, and the fast process with bcs rppd (`make plots`, bench `trim_codes` of
`tools/plots.toml`, on commit 4b9fbd9). Each corner has codes inside the +-6 % band, and
production trim, from imon at the mid code in the same runs, picks 14, 8 and 2 there.

## Performance

<!-- results begin -->
Generated by tools/results.py from the signoff run of signoff/kinota.toml inside `bash .ci/run` on a clean clone of commit 74b51a9 (8 cores, empty HOME, 2026-12-27). In the source column, 'extracted core' means that the runs simulated the OTA core from its extracted layout and every other block from its schematic. A cell with two values gives the range over the DC inputs or the mismatch samples; in the second table a cell also spans the other supplies and temperatures at which the rows' `at` runs that corner.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|---|---|
| `switch_stress` | at most 1.32 V | 1.174 | 1.219 | 1.145 | 1.19 | 1.06 | extracted core | pass |
| `stress_op` | at least 1 flag | 1 | 1 | 1 | 1 | 1 | extracted core | pass |
| `mod_dc_op` | at least 1 flag | 1 | 1 | 1 | 1 | 1 | extracted core | pass |
| `settle_op` | at least 1 flag | 1 | 1 | 1 | 1 | 1 | extracted core | pass |
| `settle_step` | at most 1 % | 0.365 | 0.378 | 0.407 | 0.353 | 0.377 | extracted core | pass |
| `ota_gain_mismatch` | at least 66 dB | 73.79 to 74.86 | 71.61 to 73.22 | 67.07 to 68.44 | 78.09 to 79.08 | 71.87 to 72.78 | extracted core | pass |
| `ota_gain_low_supply` | at least 66 dB |  |  |  |  | 68.66 | extracted core | pass |
| `ota_offset` | at least -6 and at most 6 mV | -2.163 to 2.503 |  | -2.46 to 2.648 |  |  | extracted core | pass |
| `comparator_offset` | at least -25 and at most 25 mV | -12.5 to 12.5 |  | -15.5 to 13.51 |  |  | schematic | pass |
| `bias_one_state` | at least -6 and at most 6 % | -0.8707 to 0.9785 | 0.0927 to 2.129 | -2.378 to -0.4576 | -0.3676 to 2.048 | -2.347 to -0.1475 | schematic | pass |
| `bias_trim_low_supply` | at least -6 and at most 6 % |  |  |  |  | -2.247 to 2.236 | schematic | pass |
| `bias_one_state_low_supply` | at least -6 and at most 6 % |  |  |  |  | -2.247 to 2.236 | schematic | pass |
| `bias_start_low_supply` | at least 0.8 and at most 1.2 ratio |  |  |  |  | 1.09 to 1.134 | schematic | pass |
| `flow_gate` | at most 0 count | 0 |  |  |  |  | routed gate netlist (OpenROAD, OpenSTA) | pass |
| `model_sndr_typical` | at least 62 dB | 67.38 |  |  |  |  | model, block runs on the extracted core | pass |
| `ota_gain` | at least 66 dB | 74.27 | 72.54 | 67.84 | 78.51 | 72.35 | extracted core | pass |
| `ota_gain_stretch` | at least 72 (stretch) dB | 74.27 | 72.54 | 67.84 | 78.51 | 72.35 | extracted core | not judged |
| `ota_pm` | at least 55 deg | 79.83 | 78.4 | 80.73 | 79.57 | 81.7 | extracted core | pass |
| `settle` | at most 5.5 ns | 3.475 | 4.724 | 3.563 | 3.181 | 4.452 | extracted core | pass |
| `boost_n_pm` | at least 45 deg | 48.73 | 50.67 | 51.54 | 46.58 | 49.04 | schematic | pass |
| `boost_p_pm` | at least 45 deg | 70.73 | 74.6 | 74.42 | 66.91 | 68.99 | schematic | pass |
| `cmfb_pm` | at least 45 deg | 99.68 | 92 | 99.1 | 100.5 | 106.9 | schematic | pass |
| `bias_pm` | at least 45 deg | 67.42 | 63.86 | 71.97 | 63.59 | 71.6 | schematic | pass |
| `bias_start` | at least 0.8 and at most 1.2 ratio | 1.003 | 0.9186 | 0.8968 | 1.124 | 1.099 | schematic | pass |
| `bias_trim` | at least -6 and at most 6 % | -0.8707 to 0.9785 | 0.0927 to 2.129 | -2.378 to -0.4576 | -0.3676 to 2.048 | -2.347 to -0.1475 | schematic | pass |
| `mod_mean_tt` | at most 0.03 FS | 0 to 0.007812 |  |  |  |  | extracted core | pass |
| `mod_mean` | at most 0.05 FS | 0 to 0.007812 | 0 | 0 to 0.007812 | 0 to 0.007812 | 0 | extracted core | pass |
| `power` | at most 1.8 mW | 1.407 to 1.408 |  |  |  |  | extracted core | pass |
| `model_sndr` | at least 62 dB | 67.38 | 67.39 | 67.14 | 67.23 | 67.4 | model, block runs on the extracted core | pass |
| `model_sndr_stretch` | at least 66 (stretch) dB | 67.38 | 67.39 | 67.14 | 67.23 | 67.4 | model, block runs on the extracted core | not judged |
| `model_agreement` | at most 0.02 FS | 0 | 0 | 0 | 0 | 0 | model, block runs on the extracted core | pass |
| `logic_bench` | at most 0 count | 0 |  |  |  |  | RTL (Icarus, Verilator) | pass |
| `logic_reset` | at most 0 count | 0 |  |  |  |  | RTL (Icarus, Verilator) | pass |
| `flow_setup` | at least 0 ns | 11.31 |  |  |  |  | routed gate netlist (OpenROAD, OpenSTA) | pass |
| `flow_hold` | at least 0 ns | 0.0944 |  |  |  |  | routed gate netlist (OpenROAD, OpenSTA) | pass |
| `flow_route` | at most 0 count | 0 |  |  |  |  | routed gate netlist (OpenROAD, OpenSTA) | pass |

| figure | bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| bias error before trim (%) | bias_trim | -0.9668 to 1.042 | -9.345 to -7.71 | -11.4 to -9.92 | 11.32 to 13.21 | 8.899 to 13.41 |
| trim code chosen at 27 C | bias_trim | 7 to 9 | 14 to 15 | 14 to 15 | 1 to 2 | 1 to 2 |
| tail Vds - Vdsat, worst point (V) | ota_dc | 0.02093 to 0.03748 | 0.0401 to 0.05882 | 0.00398 to 0.01916 | 0.03081 to 0.04805 | -0.005983 to 0.007922 |
| input pair Vds - Vdsat, worst point (V) | ota_dc | 0.009439 to 0.02114 | 0.02504 to 0.03714 | -0.01603 to -0.004738 | 0.02676 to 0.03971 | -0.01504 to -0.001298 |
| NMOS cascode Vds - Vdsat, worst point (V) | ota_dc | 0.06545 to 0.0833 | 0.08237 to 0.09935 | 0.04536 to 0.06079 | 0.08273 to 0.1023 | 0.04597 to 0.06557 |
| PMOS cascode Vsd - Vsdsat, worst point (V) | ota_dc | 0.1318 to 0.1691 | 0.04587 to 0.08756 | -0.001555 to 0.03335 | 0.2602 to 0.299 | 0.01815 to 0.2436 |
| load Vsd - Vsdsat, worst point (V) | ota_dc | 0.03569 to 0.07268 | 0.04606 to 0.08726 | 0.01309 to 0.04732 | 0.047 to 0.0866 | 0.0141 to 0.04722 |
| common-mode loop gain at 100 Hz, phase 2 (dB) | loops | 32.65 | 40.4 | 31.08 | 32.54 | 11.62 |
| common-mode loop gain at 100 Hz, phase 1 (dB) | loops | 28.35 | 37.72 | 28.22 | 24.87 | -0.07192 |
| boost level of the first integrator at reset release (V) | stress | 1.021 | 0.9965 | 0.9441 | 1.027 | 0.9064 |
| x1 common-mode error while converting (V) | mod_dc | 0.02263 to 0.0229 | 0.02 to 0.02286 | 0.01615 to 0.01659 | 0.02993 to 0.03021 | 0.03527 to 0.03556 |
| x2 common-mode error while converting (V) | mod_dc | 0.0292 to 0.02933 | 0.02675 to 0.02799 | 0.02285 to 0.02303 | 0.03704 to 0.03718 | 0.04494 to 0.0451 |
| summing-node common mode less vcmi after release (V) | mod_dc | -0.01165 to -0.01139 | -0.01215 to -0.01129 | -0.01279 to -0.01249 | -0.01138 to -0.0106 | -0.009317 to -0.008583 |
| summing-node common mode less vcmi while converting (V) | mod_dc | -0.000215 to 7.023e-05 | -0.0007268 to -0.0002176 | -0.0008722 to -0.0004494 | -0.0003016 to -6.175e-05 | -0.0007625 to -0.0004546 |
| lowest high level of bit (V) | mod_dc | 1.194 | 1.074 to 1.076 | 1.075 to 1.077 | 1.314 | 1.316 |
| highest low level of bit (V) | mod_dc | 0.009 to 0.0099 | 0.0003 to 0.008 | 0.007 to 0.0084 | 0.0108 to 0.012 | 0.0113 to 0.0133 |
| comparator hysteresis (mV) | comparator_offset | 1.044 to 1.047 |  | 1.082 to 2.08 |  |  |
| model: production trim code of its block runs | model | 8 | 14 | 14 | 2 | 2 |
| model: OTA gain, first integrator (dB) | model | 74.27 | 72.54 | 67.84 | 78.51 | 72.35 |
| model: OTA gain, second integrator (dB) | model | 74.27 | 72.54 | 67.84 | 78.51 | 72.35 |
| model: settling time constant, first integrator (ns) | model | 0.8518 | 0.8391 | 1.134 | 0.6984 | 0.6625 |
| model: settling time constant, second integrator (ns) | model | 0.575 | 0.3174 | 0.673 | 0.561 | 0.8277 |
| model: slew rate, first integrator (V/us) | model | 92.93 | 92.67 | 72.22 | 110.1 | 86.11 |
| model: slew rate, second integrator (V/us) | model | 159.6 | 138.7 | 116.4 | 185.7 | 128.8 |
| model: boost doublet, first integrator (MHz) | model | 37.02 | 14.2 | 29.39 | 46.64 | 37.02 |
| model: slow share of the doublet, first integrator | model | 0 | 0.001453 | 0 | 0 | 0 |
| model: OTA noise per sample, first integrator, estimate (uV rms) | model | 71.96 | 58.96 | 87.94 | 64.53 | 96.58 |
| model: OTA noise per sample, second integrator, estimate (uV rms) | model | 131.6 | 110.7 | 159.1 | 117 | 166.4 |
| model: comparator offset, worst of three draws (mV) | model | 9.504 | 9.508 | 11.5 | 8.502 | 10.5 |
| model: lowest SNDR of its four seeds (dB) | model | 67.25 | 67.25 | 66.92 | 66.99 | 67.02 |
| model: peak differential x1 at -6 dBFS (V) | model | 0.1651 | 0.1651 | 0.1649 | 0.1657 | 0.1668 |
| model: peak differential x2 at -6 dBFS (V) | model | 0.1346 | 0.1365 | 0.1385 | 0.1366 | 0.1392 |
| model: transistor bit mean at 0.23 FS | model | 0.2266 | 0.2344 | 0.2344 | 0.2344 | 0.2344 |
| model: model bit mean from the transistor states | model | 0.2266 | 0.2344 | 0.2344 | 0.2344 | 0.2344 |
| model: share of the 256 bits that match bit for bit | model | 1 | 0.7188 | 0.7109 | 0.6328 | 0.9766 |
<!-- results end -->

Every locked transistor row is met at every corner. The project's own row ota_gain_mismatch
holds the extracted core's gain to 66 dB in each of 20 fixed-seed mismatch draws at every corner
(lowest 67.07 dB, at ss_hot), and ota_gain_low_supply gives 68.66 dB at ff, 100 C, 1.08 V. The
stack's headroom is thin at the hot corners, where the input pair and the tail sit below their
shares (`ota_dc` margins above, `ota_stack_shares` on the pending list). The common-mode loop gain
printed by `loops` is read at 100 Hz with the summing nodes held only at DC, as in operation. The
output common mode of both integrators sits 16 to 45 mV above vcm while converting. SNDR comes
from the behavioural model (section Behavioural model).

## Power

| block | power at tt, 1.2 V, 27 C (mW) |
|---|---|
| integrator 1 (OTA core, boosted switches and their boost reference) | 0.599 |
| integrator 2 | 0.594 |
| clock driver | 0.158 |
| bias generator, with the 10 uA of imon | 0.051 |
| comparator | 0.006 |
| whole modulator | 1.408 |
| kinota_ctrl (OpenROAD's estimate at its default activity, not simulated on transistors) | 0.11 |

The figures are supply currents averaged over 64 cycles at vin_fs = 0, from 32 cycles after
reset release, from `signoff sim tools/plots.toml power_blocks --corner tt --at vin_fs=0`
(deck `benches/power_blocks.sp`, OTA core extracted, run by `make plots`), on commit 74b51a9.
That deck gives each block of `cells/kinota.spice` its own supply pin and takes rst from a bench
source. Its total agrees with the `power` row (1.407 to 1.408 mW).

## Behavioural model

SNDR is a model figure. `kinota/model.py` runs the loop of the Operation section one clock cycle
at a time, with each error of the specification as its own term: the leak and gain error of each
integrator from its OTA's DC gain and summing-node capacitance, the boost pole-zero doublet as a
slow share of each step, incomplete linear settling with a slew-limited start, kT/C noise of every
sampling capacitor at the corner's temperature, OTA noise, and the comparator's offset and
hysteresis. Noise is drawn from fixed seeds. The `model` bench takes every parameter from its
own block runs at the corner (OTA core extracted, every other block schematic, production trim
code): the DC gain and the open-loop response of each OTA core in its phase-2 network, held steps
of both integrators for the time constant, slew rate and settling window, `.noise` of each OTA in
its network, and the comparator in three fixed-seed mismatch draws, of which the worst is used.
The SNDR is the mean over seeds 1 to 4 of 65536-cycle records at -6 dBFS with a coherent tone
near 0.2 MHz, Hann window, over 0.625 MHz.

ngspice has no periodic noise analysis, so the OTA noise is an estimate: the summing-node noise of
`.noise` integrated up to the closed loop's noise bandwidth and added once a cycle. The bench
checks that an rppd and a MOS each give about kT/C in the same analysis before it trusts the
figure. The bench's own common-mode sense resistors are noiseless, so every noise source left is a
device of the circuit; before that fix they had raised the second integrator's estimate four- to
eightfold (`doc/notes/model-noise-sense-resistors.md`).

| figure (model bench) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| SNDR at -6 dBFS, mean of 4 seeds (dB) | 67.38 | 67.39 | 67.14 | 67.23 | 67.40 |
| lowest seed (dB) | 67.25 | 67.25 | 66.92 | 66.99 | 67.02 |
| peak x1 / x2, differential (V) | 0.165 / 0.135 | 0.165 / 0.137 | 0.165 / 0.139 | 0.166 / 0.137 | 0.167 / 0.139 |
| OTA gain (dB) | 74.27 | 72.54 | 67.84 | 78.51 | 72.35 |
| time constant, integrator 1 / 2 (ns) | 0.85 / 0.58 | 0.84 / 0.32 | 1.13 / 0.67 | 0.70 / 0.56 | 0.66 / 0.83 |
| slew rate, integrator 1 / 2 (V/us) | 93 / 160 | 93 / 139 | 72 / 116 | 110 / 186 | 86 / 129 |
| doublet resolved, integrator 1 / 2 (MHz, slow share) | no / no | 14.2, 0.15 % / 11.1, 0.14 % | no / 26.2, 0.16 % | no / no | no / no |
| OTA noise per cycle, input-referred, estimate, integrator 1 / 2 (uV rms) | 72 / 132 | 59 / 111 | 88 / 159 | 65 / 117 | 97 / 166 |
| comparator offset, worst of 3 draws / hysteresis (mV) | 9.5 / 1.0 | 9.5 / 1.1 | 11.5 / 1.1 | 8.5 / 1.0 | 10.5 / 2.0 |
| transistor and model bit mean at 0.23 FS | 0.2266 | 0.2344 | 0.2344 | 0.2344 | 0.2344 |

All come from the CI run named in the Performance section. Both integrator outputs stay within
the 0.2 V that the coefficients were scaled for. The doublet is fitted only below a quarter of
the unity-gain frequency, and at tt and the fast corners no pair is found there, so its share is
zero.

Outside CI the model bench was run over mismatch, with the benches of commit b34aeec: `signoff sim
signoff/kinota.toml model --corner ss_hot,ff_hot --samples 3`, three fixed-seed draws with the
kit's mismatch sections at each corner, OTA core extracted. Every draw found its operating points.
The SNDR was 66.73 to 67.40 dB over the six draws, and the agreement 0 FS in each; the table is in
`doc/notes/model-noise-sense-resistors.md`.

The agreement run is one transistor run of the whole modulator at 0.23 FS, because at 0 and
+-0.5 FS the bitstream repeats every 2 or 4 cycles and any model matches it. The model starts from
the transistor run's integrator states at the phi1 edge of the first counted bit and runs the same
256 cycles. Its mean equals the transistors' at every corner, although at ff_cold only 63 % of the
bits match one for one (71 to 100 % elsewhere): a 256-bit mean is held tightly by the integrator states at both ends of the
window, which is why the states must be carried over. Started from zero instead, the model differs
by up to 0.0078 FS (`raw_agreement_fs`).

![Model output spectrum at tt](model_spectrum_tt.png)

The spectrum is made by `make plots` from the tt parameters that the model bench printed in the CI
run, seed 1 only (67.3 dB; the row's figure is the mean of four seeds).

The planted fault `tests/faults/dac2_sized_as_cs2.patch` draws the second integrator's DAC
capacitor at Cs2's size. The step runs see c2 g rise from 0.1 to 0.5, and in the CI run's fault
check the model SNDR at tt fell to 54.7 dB, so the project row `model_sndr_typical` caught it.

## Stability

| loop | row | lowest margin over the corners (deg) |
|---|---|---|
| OTA in its integrator networks, both phases | `ota_pm` | 78.4 (ss_cold) |
| NMOS-cascode boost amplifier (boost_n) | `boost_n_pm` | 46.6 (ff_cold) |
| PMOS-cascode boost amplifier (boost_p) | `boost_p_pm` | 66.9 (ff_cold) |
| SC common-mode feedback, both phases | `cmfb_pm` | 92.0 (ss_cold) |
| bias generator loop | `bias_pm` | 63.6 (ff_cold) |

![Open-loop gain and phase of the extracted OTA cores](ota_open_loop_tt.png)

The plot shows the open-loop response of both extracted OTA cores in their phase-2 networks at
tt, from the AC run of the model bench in the CI run (`make plots`). The first integrator's core
crosses 0 dB near 92 MHz and the second's near 585 MHz, where Cf1 loads the first far more.

boost_n has the least margin, 1.6 degrees above its 45 degree limit at ff_cold, and its
extracted response is not simulated (`loops` is a schematic bench). The Performance table has the
figure at every corner and the common-mode loop gain beside `cmfb_pm`.

## OTA core layout

The OTA core (telescopic stack, four boost amplifiers and the SC CMFB) is drawn by
`layout/ota_core.py` and signed off by `signoff run signoff/ota_core.toml` (SIGNOFF PASS in the
recorded CI run of commit 74b51a9: zero DRC errors with the kit's deck, LVS matched, planted
pair-wiring fault caught). `doc/layout.md` describes the floorplan and the matching.

| figure | value |
|---|---|
| area | 19063 um2 (154.3 x 123.6 um) |
| extracted wiring capacitance | 1167 fF |
| largest distance from N+ outside a well to a substrate tie (LU.b, at most 20 um) | 12.61 um |
| smallest space beside a wide Metal2 or Metal3 line (at least 0.24 um) | 0.300 um |
| smallest space beside a wide Metal5 line (at least 0.24 um) | 1.000 um |

Metal1, Metal4 and TopMetal2 have no line wide and long enough for the wide-metal rules.

![OTA core layout](ota_core_layout.png)

![Second integrator step at tt](settle_tt.png)

The plot shows the 0.25 V steps of the settle bench at tt (OTA core extracted), from `signoff sim signoff/kinota.toml settle --corner tt` and `tools/plots.py` (as `make plots` runs them) on commit 561cf68; that run gives 3.47 ns.
