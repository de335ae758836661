KINOTA plan review
==================

The plan was reviewed before design work by reading and arithmetic only, and the first build
was reviewed again by re-measuring its figures. Each row below is a failing case that a review
could show, with the fix the design carries and the run that covers it. Rows R9 and R10 were
added during the first build, R23 and R24 when the OTA core was drawn, and R25 when the
operating points of the AC benches were checked. R26 to R31 come from a review of the drawn core,
R32 to R34 from a review of the fourth stack plan before it was built, and R35 to R38 from a review
of the fifth before it was drawn. Each of those two reviews was given only the specification, the
architecture and the plan, and worked its cases with its own small decks.

Unless a row says otherwise, its results come from one recorded run: ``signoff run
signoff/kinota.toml`` inside ``bash .ci/run`` on a clean clone of commit b34aeec, 8 cores,
empty HOME (2026-12-26), in which ``mod_dc`` takes its reset and trim code from kinota_ctrl.
Benches that contain the OTA core (``ota_dc``, ``ota_ac``, ``settle``,
``stress``, ``mod_dc``, ``ota_offset``) simulated it from its extracted layout and every other
block from its schematic; ``loops``, the bias benches and ``comparator_offset`` are schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by, and result now
   * - R1
     - The 0.25 V settle step cannot be made in the first integrator (its largest step is
       0.12 V), and the first plan's 0.8 mS gave 5.6 ns at tt before the feedthrough kick.
     - high
     - The step is made in the second integrator (0.5 V on Cs2), with the real comparator,
       Cd2, Cr and CMFB as loads, timed from phi2. Pair biased in weak inversion at 130 uA
       a side.
     - ``settle`` at every corner: tt 3.47, ss_cold 4.72, ss_hot 3.55, ff_cold 3.21, ff_hot 4.49 ns.
   * - R2
     - Stack headroom at ss_hot with a fixed vcmi: part of the stack in triode, gain fails.
     - high
     - Stack near weak inversion. A replica input device over an rppd sets the tail drain
       near 0.2 V, so vcmi follows Vgs of the pair. The revised stack runs at a lower current
       density (tail 240/0.5, cascodes 40/0.13 and 80/0.13, loads 120/0.3 um), and the tail
       and boost mirrors copy ibias at matched drain voltages (R12).
     - ``ota_gain`` at every corner: tt 74.3, ss_cold 72.5, ss_hot 67.8, ff_cold 78.5, ff_hot 72.4 dB, all met, and 68.7 dB at ff, 100 C, 1.08 V (``ota_gain_low_supply``). Over 20 mismatch draws see R26.
   * - R3
     - Phase-2 feedthrough kick on x1: 0.9 V on Cs1 pushes the outputs out of the
       0.5 to 0.7 V swing without load on x1.
     - medium
     - CL1 = 1.0 pF of MIM a side on x1.
     - ``mod_dc`` prints the highest and lowest x1 level (``x1_high_v``, ``x1_low_v``):
       tt 0.525 to 0.716, ss_cold 0.522 to 0.713, ss_hot 0.519 to 0.711, ff_cold 0.531 to 0.721, ff_hot 0.538 to 0.729 V.
   * - R4
     - An SC CMFB leaves cmc without a DC path, so DC, AC and noise benches cannot find
       the operating point or rail the output.
     - medium
     - Bench resistors of 10 Gohm sense the output common mode and a controlled source
       sets cmc; the summing nodes take DC through 1 GH.
     - ``ota_dc`` prints the output points it reached and their common mode. The clocked
       ``mod_dc`` run prints the mean output common-mode error of both integrators
       (``x1_cm_error_v``, ``x2_cm_error_v``): x1 tt +23, ss_cold +23, ss_hot +17, ff_cold +30, ff_hot +36 mV; x2 tt +29, ss_cold +28, ss_hot +23, ff_cold +37, ff_hot +45 mV.
       These are larger than the first build's (at most +19 mV), because the CMFB's reference
       vbref is now sunk by a tail unit, which lifts the output common mode with the supply.
   * - R5
     - Phase margin checked only in phase 2 misses the hold phases.
     - medium
     - ``ota_ac`` measures the loop in all four networks (both phases of both integrators)
       with next-stage loads and switches; ``loops`` measures the CMFB loop in both phases.
     - ``ota_pm``: tt 79.8, ss_cold 78.4, ss_hot 80.7, ff_cold 79.6, ff_hot 81.7 deg. ``cmfb_pm``: tt 99.7, ss_cold 92.0, ss_hot 99.1, ff_cold 100.5, ff_hot 106.9 deg.
   * - R6
     - A slipped limit cycle alone moves a 256-bit mean by up to 0.012 FS, so model and
       transistors can differ by 0.023 FS with no model error.
     - medium
     - The model's agreement run starts from the transistor run's integrator states.
     - Row ``model_agreement``: the model bench runs the whole modulator at 0.23 FS and the model
       from its states at the first counted edge; the means agree exactly at every corner (0.2266
       FS at tt, 0.2344 FS elsewhere), while the model started from zero differs by up to 0.0078 FS
       (``raw_agreement_fs``), the slip this row describes.
   * - R7
     - About 25 whole-modulator transients exceed CI's time on two cores.
     - high
     - Fewer devices and time points in ``mod_dc``; only read nodes are saved (see R17, R20).
     - Run time and CI time are recorded in the README: 34 min 21 s and 231 CPU-minutes for the CI run of 9dd14e3, and 63 min 8 s and 438 CPU-minutes for the same runs in the CI run of b34aeec on a later start of the machine, with 20 whole-modulator runs (15 ``mod_dc``, 5 ``model``), over the 30 minutes that CI aims at.
   * - R8
     - A switch across each Cf ties the summing nodes to vcmo instead of vcmi.
     - low
     - Reset puts each summing node on vcmi, each output on vcmo and the CMFB control node
       on vbref, which clears the state and leaves each Cf with its common-mode charge.
     - ``mod_dc`` prints the summing-node common mode less vcmi 16 cycles after release
       (``sum_cm_release_v``): tt -11.7, ss_cold -12.1, ss_hot -12.8, ff_cold -11.4, ff_hot -9.3 mV, with the 16-cycle reset of kinota_ctrl (-16.3 to -19.1 mV with the 4-cycle bench reset of f39af7d).
   * - R9
     - The trim row could read the monitor copy (imon) instead of the OTA currents, so a
       sample with iota1 8 % below imon would pass.
     - medium
     - imon only chooses the code; ``error_pct`` is the signed error of iota1 or iota2,
       whichever is larger, in the same mismatch sample.
     - ``bias_trim`` with 20 fixed seeds at every corner, in the CI run of 74b51a9: tt -0.87 to +0.98, ss_cold +0.09 to +2.13, ss_hot -2.38 to -0.46, ff_cold -0.37 to +2.05, ff_hot -2.35 to -0.15 %; ``bias_trim_low_supply`` -2.25 to +2.24 % at ff, 1.08 V.
   * - R10
     - A CMOS switch at mid-rail has no overdrive at ss_cold on this kit: a 0.6/1.2 um gate is
       9 kohm at tt and 48 kohm at ss_cold at 0.6 V, against the planned 400 ohm.
     - high
     - Every switch at mid-rail is a single NMOS on a bootstrapped gate (``bootgate``), lifted
       about 0.9 V above its node from a boost level below the supply (``boostref``). See R19
       to R22.
     - ``settle`` and ``mod_mean`` at every corner: settle as in R1; ``mod_mean`` tt 0.0078, ss_cold 0.0000, ss_hot 0.0078, ff_cold 0.0078, ff_hot 0.0078 FS.
   * - R11
     - The common-mode loop has 12.1 and 9.0 dB at tt and -1.3 dB in phase 1 at ff_hot, because
       the input pair and the tail, near triode, carry the output common mode back through Cf.
     - high
     - The tail's gate comes from a unit diode under a replica input pair gated by inp and inn,
       so the diode's drain moves with the tail node and the tail's own output conductance is
       matched out. With an ideal tail the loop had 37 dB at tt, which showed the tail as the
       cause. ``loops`` prints the low-frequency loop gain in both phases
       (``cmfb_lf_gain_db_phase2``, ``cmfb_lf_gain_db_phase1``) beside ``cmfb_pm``.
     - ``loops`` at every corner: phase 2 tt 32.7, ss_cold 40.4, ss_hot 31.1, ff_cold 32.5, ff_hot 11.6 dB; phase 1 tt 28.4, ss_cold 37.7, ss_hot 28.2, ff_cold 24.9, ff_hot -0.1 dB. The ff_hot figures are read at 100 Hz, where leakage at 100 C pulls them down; between 1 kHz and 1 MHz the schematic run of 98cd7e4 gave 18 to 20 and 15 to 17 dB, which was not read again.
   * - R12
     - The input pair sits below Vdsat at every corner, because the references come from
       rppd drops fed by mirrors at unequal Vds.
     - medium
     - The tail copies a diode held at the tail's own Vds (R11), the bp mirror is cascoded so
       that it copies ibias at the unit diode's Vds, and the references follow the resized
       stack's finger width. ``ota_dc`` prints each stack device's Vds - Vdsat from node
       voltages and bench copies of the devices, so no probe enters the core.
     - ``ota_dc`` at every corner, pair margin: tt +17.9, ss_cold +33.4, ss_hot -8.0, ff_cold +35.4, ff_hot -6.6 mV. Still below Vdsat at the hot corners (pending, ``ota_stack_shares``).
   * - R13
     - The settle figure was taken before the output had settled, and the steps were not
       0.25 V.
     - high
     - The settle bench holds phase 2 of each measured cycle 40 ns longer and times the step
       against the held level, refuses a level still moving, reads the level before the step
       ahead of the comparator's precharge kick, and prints the step's error; a project row
       holds it within 1 %. The extractor test has a slow-tail case.
     - ``settle_step`` at every corner: tt 0.37, ss_cold 0.38, ss_hot 0.41, ff_cold 0.35, ff_hot 0.38 %. ``tests/test_settle.py``.
   * - R14
     - boost_n's margin is thinnest at ff_cold (46.3 deg against 45).
     - low
     - The revised stack's NMOS cascodes (40/0.13 um instead of 20/0.13 um) load boost_n's
       output twice as much, which lowers its dominant pole; boost_n itself is unchanged.
     - ``boost_n_pm``: tt 48.7, ss_cold 50.7, ss_hot 51.5, ff_cold 46.6, ff_hot 49.0 deg, with the faster boost_n of attempt 6 (R36).
   * - R15
     - bit dips from 1.32 to 1.10 V for 0.2 ns at each rising edge of phi1 at ff_hot.
     - low
     - The clock driver takes bit through one small inverter, so the select gates no longer kick
       it. ``mod_dc`` prints the lowest held high level and the highest held low level. In the
       first build a held 0 rose to about 0.13 V at tt (``doc/notes/bit-output-dips.md``).
     - ``mod_dc``: lowest held high level tt 1.194, ss_cold 1.074, ss_hot 1.075, ff_cold 1.314, ff_hot 1.316 V; highest held low level tt 0.010, ss_cold 0.008, ss_hot 0.009, ff_cold 0.012, ff_hot 0.013 V. The CI run of 8d12e75, the first with kinota_ctrl in ``mod_dc`` and with 1 kohm on the trim pins, had one dip at ff_hot, vin_fs = -0.5: bit fell to 0.862 V at the phi1 edge between two counted 1s (bit 216), while the DAC selects were off. The CI run of 9dd14e3, with 100 ohm, has none (ff_hot 1.316 V at every input), and the other levels are as above. The dip's cause was not traced, so no retimed bit is added.
   * - R16
     - Documented figures came from an earlier version than the netlists.
     - low
     - ``tools/results.py`` writes the results tables of README and datasheet from one recorded
       run and names it; this table names the same run.
     - This file, README and datasheet.
   * - R17
     - A clean-clone CI on a shared 8-core machine timed out: 15 ``mod_dc`` runs of 15
       CPU-minutes against a 20-minute time-out.
     - high
     - Clock driver of 84 MOS instead of 148, and a time-out for every bench of at least three
       times its wall time with the cores shared (``mod_dc`` 65 minutes, ``model`` 66, after the
       CI runs of b34aeec and 23f73bb).
     - CI time in the README: the CI run of b34aeec printed 63 min 8 s of wall time and 26266 s (438 CPU-minutes); every run stayed within its time-out, but a ``mod_dc`` run took up to 20.8 minutes and a ``model`` run 18.0, more than a third of the 60 and 30 minutes they had, so both were raised after it. In the CI run of 23f73bb (69 min 19 s, 474 CPU-minutes) a ``model`` run took 21.9 minutes of its 55, so it was raised again, to 66; that last change has not been through CI.
   * - R18
     - A fixed 50 mV saturation margin does not fit at ss_hot; the slack must be shared.
     - high
     - ``ota_dc`` holds each device to its own share (tail 20, pair 15, NMOS cascode 10, PMOS
       cascode 15, load 30 mV) and prints the smallest margin less its share
       (``stack_margin_v``). The design meets them at tt, ss_cold and ff_cold. At ss_hot and
       ff_hot the NMOS half has 50 to 60 mV above its three Vdsat, which the 45 mV of shares and
       the mismatch spread of the tail node cannot both fit; six attempts, three of them since the
       shares became a target, did not close it, while the gain they protect holds every mismatch
       draw (``doc/notes/ota-headroom-attempts.md``).
     - ``ota_dc``: tt +2.9, ss_cold +18.4, ss_hot -23.0, ff_cold +17.3, ff_hot -21.7 mV (pending, out of reach after six attempts, ``ota_stack_shares``).
   * - R19
     - A bootstrapped reset or cmc switch never turns on in reset, and the 0.3/0.6 um cmc switch
       is 45 to 135 ns at ss_cold.
     - high
     - Reset and cmc switches stay CMOS (reset 6/12 um, cmc 1.4/2.8 um). Each boost capacitor
       charges during its switch's off phase while rst is held with the clocks running.
     - ``stress`` starts every boost capacitor at 0 V and prints the boost level at reset
       release: tt 1.021, ss_cold 0.997, ss_hot 0.946, ff_cold 1.027, ff_hot 0.907 V. ``mod_dc`` prints the summing-node common mode after release (R8).
   * - R20
     - Half the run cost does not bring CI within 30 minutes; the plan sets 0.4 of the first
       build's, with the bootstraps in.
     - high
     - See R17. The bootstraps add 52 MOS net, which takes back what the clock driver saved.
     - Side by side on one machine: 1.06, 1.11 and 1.10 of the first build's CPU time with the
       switches in, and 0.52 even with the clock driver and the bootstrapped gates replaced by
       ideal sources (three attempts in ``doc/notes/modulator-run-time-ratio.md``), so the 0.4
       budget is out of reach for this netlist and pending. CI itself took 34.4 minutes and 231 CPU-minutes with the model and the logic in the run of 9dd14e3, and 63.1 minutes and 438 CPU-minutes in the run of b34aeec.
   * - R21
     - Gates boosted by the full supply exceed 1.32 V at ff_cold.
     - medium
     - The boost level comes from two NMOS diodes below the supply, about 1.0 V, and the
       drivers' pull-downs are cascoded from it. The ``switch_stress`` row (our own, because
       signoff does not check device voltages) holds the largest Vgs, Vgd or Vds of the boosted
       switches, and of the driver pairs that include x or the gate group, to 1.32 V, from
       power-up through reset release (see R40).
     - ``switch_stress`` at every corner: tt 1.174, ss_cold 1.219, ss_hot 1.146, ff_cold 1.190, ff_hot 1.060 V.
   * - R22
     - A shared boost on vcmi drains the vcmi replica.
     - medium
     - The shared drivers' bottom plates stand on a buffered copy of vcmi with 50 uA of its
       own, inside ``boostref``.
     - ``mod_dc`` prints the summing-node common mode less vcmi while converting
       (``sum_cm_error_v``): tt -0.2, ss_cold -0.7, ss_hot -0.9, ff_cold -0.3, ff_hot -0.8 mV.
   * - R23
     - The first drawing of the OTA core took the extracted settle step at tt to 9.65 ns: every
       booster node ran to an edge spine and back and carried 27 to 36 fF, against a few fF
       of device capacitance.
     - high
     - The core is drawn in bands, each booster beside the cascodes it drives with its nodes
       in its own channel, and only supplies and bias lines on the spines
       (``doc/notes/ota-core-wiring-parasitics.md``). Booster nodes now carry 4 to 9 fF.
     - ``settle`` on the extracted core at every corner (R1).
   * - R24
     - Magic extracts every finger as a device, 264 MOS per core against 85 in the schematic,
       which made a ``mod_dc`` run take 16.5 minutes against 8.6 on the schematic.
     - high
     - ``make extract`` merges the parallel fingers of Magic's netlist into multi-finger
       devices and keeps every capacitor; both configurations simulate the merged copy
       (``doc/notes/extracted-fingers-run-time.md``).
     - Side by side at tt: 8.7 minutes against 8.1 on the schematic. ``tests/test_merge_fingers.py``.
   * - R25
     - ``ota_ac`` and ``loops`` printed margins from a transient operating point: at ss_cold the
       four cores of ``ota_ac`` sat at tails of 9 to 114 mV against 145 mV, and ``loops`` did not
       finish at ff, 100 C, 1.08 V, where the bias generator found no operating point.
     - high
     - Nodesets from the present OTA at tt, with the PMOS side taken from vdd, and for the bias
       generator. Both benches print their operating point first and give no margin when a
       copy's output common mode, output difference or tail is off
       (``doc/notes/transient-operating-point-fallback.md``).
     - ``ota_pm`` (R5 figures) and the ``loops`` rows converge by gmin stepping at every corner
       and crossing run; ``doc/crossings.md`` has the ``loops`` figures at ff, 100 C, 1.08 V.
   * - R26
     - DC gain under mismatch at ss_hot: with the kit's mismatch sections, 9 of 20 draws of the
       extracted core gave less than 66 dB (lowest 63.9 dB), with every stack device below its
       Vdsat in the worst draws. settle at ff_hot over seeds 1 to 8 reached 6.15 ns.
     - high
     - Attempt 4 (refn from an rppd divider of vcmo) was reviewed (R32 to R34), built and drawn,
       and stayed out because its extracted offset reached 7.2 mV. Attempt 5 traced the spread to
       the unit mirrors (2/0.5 um devices moved refn and the tail node together by 20 mV), the
       boost_n sinks and the 0.2 um pair. It takes the divider back, makes every unit mirror
       1 um long, and the pair 96/0.3 um; it was reviewed before drawing (R35 to R38). Attempt 6
       makes boost_n 1.5 times as wide for settling (``doc/notes/ota-headroom-attempts.md``).
     - Row ``ota_gain_mismatch`` (20 draws at every corner): all 100 draws hold 66 dB on the
       extracted core, lowest 67.07 dB at ss_hot in the CI run (67.08 dB, ss_hot draw 16, from
       ``signoff sim`` on commit 39382a7).
       ``ota_offset`` over 40 draws: -2.46 to +2.65 mV. ``doc/mismatch.md`` (``make mismatch``,
       commit 30b7058): all 40 draws settle in 3.48 to 4.70 ns; five have up and down steps that
       differ by up to 4.6 mV, so their step error reaches 1.26 % (pending as
       ``settle_mismatch``).
   * - R27
     - refn and the tail drain are IR drops of the trimmed current over rppd, so they move with
       the resistor corner; at ff, 100 C, 1.08 V the gain was 64.0 dB.
     - high
     - refn is vcmo times a ratio of two rppd, measured from the replica's rppd (attempts 4 to
       6), so it carries no trimmed current. At the crossing the gain was set by boost_p, not by
       refn: bcp left boost_p's input pair and cascode near triode, and a 2.2/1 um bcp diode
       (1/1 um before) restores it.
     - Row ``ota_gain_low_supply`` (ff_hot at 1.08 V): 68.66 dB on the extracted core (64.04 dB
       before the bcp diode), and 68.16 to 69.17 dB over 20 mismatch draws there. ``doc/crossings.md`` (commit 561cf68): the gain and every
       other row are met at all six crossings, settle at ff, 100 C, 1.08 V among them (4.58 ns).
   * - R28
     - ``make modulator`` in a fresh clone stopped at once: signoff found no
       ``build/extracted/ota_core_merged.spice`` for any of the three inputs, because the target
       depended on ``setup`` only while the configuration simulates the merged extraction.
     - high
     - ``make modulator`` builds the layout and the merged extraction first, runs the three
       ``mod_dc`` inputs at tt into ``build/modulator`` and ends by printing the bit means and the
       power (``tools/modulator_summary.py``, which fails when an input or a figure is missing).
     - ``tests/test_modulator_summary.py`` runs ``make -n modulator`` on the Makefile alone in an
       empty folder and checks that the layout, the extraction and the merge come before the
       simulation. ``make modulator`` in a fresh clone of commit 6313685 with an empty HOME drew and extracted the core, compiled kinota_ctrl for d_cosim and ended with bit means of -0.5078, 0.0000 and +0.5000 FS (errors 0.0078, 0 and 0) and 1.411 to 1.413 mW, in 10 min 7 s of wall time with other runs sharing the machine.
   * - R29
     - ``stress``, ``mod_dc`` and ``settle`` started from an operating point that nothing checked,
       and ``ota_dc`` lost its operating point at one of its three output points in draws 8, 9,
       12, 14 and 17 of seeds 1 to 20 at ss_cold while still printing a gain.
     - medium
     - The three transient benches read their nodes at t = 0 (output common mode and difference
       and tail of each OTA copy, vres, bit) and print ``op_ok = 1`` with their figures, or no
       figure at all. The bench, not the circuit, had no solution in ``ota_dc``: its servo asked
       for 4 V between the summing nodes from a first guess. The servo is now limited to 0.2 V,
       each point starts from its own output nodeset, and the deck prints its gain only when all
       three points pass the same windows
       (``doc/notes/ota-dc-operating-point-under-mismatch.md``,
       ``doc/notes/transient-operating-point-fallback.md``).
     - Rows ``stress_op``, ``mod_dc_op`` and ``settle_op``. The planted fault
       ``tests/faults/stress_outputs_apart.patch`` holds the first integrator's outputs 0.3 V apart
       through the operating point with an .ic, because no misleading nodeset moved the operating
       point of ``stress`` (seven were tried); ``switch_stress`` then fails at every corner.
       ``ota_gain_mismatch`` solves every draw at every corner. Every transient bench prints op_ok = 1 at the five corners in the CI run.
   * - R30
     - A clean-clone CI run took 27.4 minutes and 190 CPU-minutes, which leaves no room for the
       model and the flow on a 2-core machine with 120 minutes.
     - medium
     - ``.ci/run`` prints its own wall and CPU time at the end, whatever the outcome. The model's
       circuit fault reruns ``model_blocks`` at tt, the block runs and the model without the
       transistor run, instead of the whole ``model`` bench.
     - The CI run of f39af7d printed 23 min 53 s and 177 CPU-minutes before the model and the
       logic. With them, the CI run of 8d12e75 printed 38 min 50 s and 244 CPU-minutes, and the
       CI run of 9dd14e3, with the cheaper fault, 34 min 21 s and 231 CPU-minutes. The CI run of
       b34aeec, whose transistor decks are the same, printed 63 min 8 s and 438 CPU-minutes on a
       later start of the machine. On 2 cores that is at least 116 and 219 of the 120 minutes that
       CI allows, so the finding stands, tied to the pending ``run_time_ratio``.
   * - R31
     - ``doc/crossings.md`` named its command and source but not the commit it ran on.
     - low
     - ``tools/crossings.py`` writes the commit and the date into the first line, and
       ``tools/mismatch.py`` does the same for ``doc/mismatch.md``.
     - ``doc/crossings.md`` (commit 561cf68, 2026-12-27) and ``doc/mismatch.md`` (commit 30b7058, 2026-12-26).
   * - R32
     - Review of the fourth stack plan: its boost_n tail (8.7 uA) exceeded each sink (6.2 uA), so
       a pair steered past 43 % starves the fold, the cascode cuts off and the boost loop opens.
       A bench of the booster alone gave a fold rise of 213 mV and 1.27 ns of recovery at ss,
       -20 C, against 52 mV and 0.21 ns for the booster before it.
     - medium
     - The built boost_n kept its 6 uA tail with 1.6/0.5 um sinks, 1.13 to 1.22 times the tail
       at every corner. A copy of the settle bench that prints both folds gave 26 mV of fold rise
       at ss_cold against 87 mV for the planned cell.
     - Attempt 4 tables in ``doc/notes/ota-headroom-attempts.md`` (schematic settle 2.96 ns at
       ss_cold, 4.87 ns for the planned cell).
   * - R33
     - Review of the fourth stack plan: its nominal headroom table and its 20 draws came from
       different circuits (the nominal NMOS cascode margin sat at the top of every draw) and its
       spreads were set against the extracted spreads of the design before it.
     - medium
     - Nominal and the mean of the draws are given side by side from one bench, and the design
       before the attempt was run with the same seeds on the schematic.
     - Attempt 4 tables: at ss_hot the lowest draw 65.4 dB against 63.1 dB before, on the same
       seeds and schematic.
   * - R34
     - Review of the fourth stack plan: boost_n's phase margin fell at every corner (49.2 to
       53.3 deg against 57.9 to 62.8 deg), and the plan gave no loop margins or ota_pm at the
       crossing it was meant to repair.
     - low
     - The built boost_n gave 51.9 to 57.2 deg at the five corners and the crossing, against the
       specification's 45 deg, and ota_pm 80.7 to 83.0 deg.
     - ``loops`` and ``ota_ac`` in the attempt 4 tables; the design keeps its boost_n, whose
       margins are in R14.
   * - R35
     - Review of the fifth stack plan: the room under 5.5 ns at ff_hot was counted from the
       nominal die. The slowest of eight ff_hot draws (5.24 ns on the schematic) plus 0.2 ns of
       extraction leaves 0.06 ns, and the longer pair took ss_cold from 2.88 to 4.82 ns by a
       mechanism the plan did not name.
     - high
     - The ff_hot step overshot by 1.2 % and came back with a time constant near 1 ns, the
       doublet of boost loops crossing near 175 MHz under a main loop near 400 MHz. Attempt 6
       makes boost_n 1.5 times as wide, which took the extracted ff_hot step from 5.16 to
       4.53 ns. At ss_cold both pair lengths leave a slow tail near -0.5 % of the step between
       4 and 5 ns, so that time jumps when the tail touches the band
       (``doc/notes/ota-headroom-attempts.md``, attempts 5 and 6).
     - ``doc/mismatch.md`` (``make mismatch``, 20 draws at ss_hot and ff_hot, extracted core);
       the ``settle`` row at every corner, and at ff, 100 C, 1.08 V in ``doc/crossings.md``
       (commit 561cf68, 4.58 ns).
   * - R36
     - Review of the fifth stack plan: no ``ota_ac`` or ``loops`` figures, while the 96/0.3 um
       pair has 2.45 to 2.6 times the gate capacitance and each xn node gains about 24 fF.
     - medium
     - Both benches were run for attempts 5 and 6. ota_pm stays at 78.4 to 81.7 deg. boost_n's
       margin fell from 50.3 to 46.6 deg (lowest, ff_cold) with the faster boost_n, and twice
       its current gave 43.4 deg, so 1.5 times is the most the loop takes.
     - Rows ``ota_pm`` and ``boost_n_pm`` at every corner.
   * - R37
     - Review of the fifth stack plan: the 0.3 um replica sets vcmi 62 to 66 mV lower than the
       0.2 um one, 0.443 V at ff_hot, under the 0.45 V for which the boosted switches were sized.
     - low
     - No change: the replica holds the tail node, not vcmi, and the switches on vcmi take their
       gates from boostref's copy of vcmi plus the boost level, which was not moved.
     - Rows ``switch_stress`` and ``mod_dc`` (with its operating-point and common-mode figures)
       at every corner.
   * - R38
     - Review of the fifth stack plan: the refn divider draws 3.5 to 4.3 uA a core from vcm, the
       pin that is also the CMFB's reference, where before vcm saw only capacitor charge.
     - low
     - The datasheet's pin table gives the DC load of vcm (about 8 uA for both cores). ``mod_dc``
       and ``settle`` already feed vcm through 10 ohm.
     - ``mod_dc`` rows at every corner (bit means and common-mode figures with vcm through 10 ohm).
   * - R39
     - At ff, 1.08 V, 5 of 20 draws held about 100 uA: the self-biased tail pulled the
       amplifier's mirror diode down.
     - high
     - Mirror at twice its W/L, same area.
     - ``bias_one_state`` and three low-supply bias rows, 20 draws.
   * - R40
     - Each driver's bottom plate falls below ground at every rising clock edge, taking xon and
       xhold over 1.32 V, unread by ``switch_stress``.
     - low
     - No rating is specified; the documents now name the pairs read.
     - Documents only.

Checked and found sound by the review: the loop's signs, delays and coefficients (g = 2 c1), the
resonator sign and zero, the common-mode charge of every branch, kT/C, the trim range and the
bias start-up limits. The transmission-gate overdrive that the review also accepted is wrong on
this kit (R10).
