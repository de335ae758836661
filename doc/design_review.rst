KINOTA plan review
==================

The plan was reviewed before design work by reading and arithmetic only, and the first build
was reviewed again by re-measuring its figures. Each row below is a failing case that a review
could show, with the fix the design carries and the run that covers it. Rows R9 and R10 were
added during the first build.

Unless a row says otherwise, its results come from one recorded run: ``signoff run
signoff/kinota.toml`` inside ``bash .ci/run`` on a clean clone of commit 14f44a9, 8 cores,
empty HOME (2026-12-25). They are schematic figures.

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
     - ``settle`` at every corner: tt 3.26, ss_cold 4.67, ss_hot 3.42, ff_cold 3.00, ff_hot 4.10 ns.
   * - R2
     - Stack headroom at ss_hot with a fixed vcmi: part of the stack in triode, gain fails.
     - high
     - Stack near weak inversion. A replica input device over an rppd sets the tail drain
       near 0.2 V, so vcmi follows Vgs of the pair.
     - ``ota_gain`` at every corner: tt 71.5, ss_cold 68.5, ss_hot 60.1, ff_cold 76.7, ff_hot 68.3 dB. ss_hot is missed and pending (see R12 and R18).
   * - R3
     - Phase-2 feedthrough kick on x1: 0.9 V on Cs1 pushes the outputs out of the
       0.5 to 0.7 V swing without load on x1.
     - medium
     - CL1 = 1.0 pF of MIM a side on x1.
     - ``mod_dc`` prints the highest and lowest x1 level (``x1_high_v``, ``x1_low_v``):
       tt 0.507 to 0.701, ss_cold 0.509 to 0.683, ss_hot 0.513 to 0.692, ff_cold 0.516 to 0.695, ff_hot 0.513 to 0.704 V.
   * - R4
     - An SC CMFB leaves cmc without a DC path, so DC, AC and noise benches cannot find
       the operating point or rail the output.
     - medium
     - Bench resistors of 10 Gohm sense the output common mode and a controlled source
       sets cmc; the summing nodes take DC through 1 GH.
     - ``ota_dc`` prints the output points it reached and their common mode. The clocked
       ``mod_dc`` run prints the mean output common-mode error of both integrators
       (``x1_cm_error_v``, ``x2_cm_error_v``): x1 tt +5.3, ss_cold -3.2, ss_hot +3.2, ff_cold +7.8, ff_hot +10.1 mV; x2 tt +11.8, ss_cold +2.9, ss_hot +9.2, ff_cold +16.1, ff_hot +19.3 mV.
   * - R5
     - Phase margin checked only in phase 2 misses the hold phases.
     - medium
     - ``ota_ac`` measures the loop in all four networks (both phases of both integrators)
       with next-stage loads and switches; ``loops`` measures the CMFB loop in both phases.
     - ``ota_pm``: tt 78.0, ss_cold 78.5, ss_hot 79.2, ff_cold 77.7, ff_hot 79.0 deg. ``cmfb_pm``: tt 94.9, ss_cold 93.8, ss_hot 94.1, ff_cold 96.0, ff_hot 97.3 deg.
   * - R6
     - A slipped limit cycle alone moves a 256-bit mean by up to 0.012 FS, so model and
       transistors can differ by 0.023 FS with no model error.
     - medium
     - The model's agreement run starts from the transistor run's integrator states.
     - Not built: the model comes in a later step and is on the pending list.
   * - R7
     - About 25 whole-modulator transients exceed CI's time on two cores.
     - high
     - Fewer devices and time points in ``mod_dc``; only read nodes are saved (see R17, R20).
     - Run time and CI time are recorded in the README.
   * - R8
     - A switch across each Cf ties the summing nodes to vcmo instead of vcmi.
     - low
     - Reset puts each summing node on vcmi, each output on vcmo and the CMFB control node
       on vbref, which clears the state and leaves each Cf with its common-mode charge.
     - ``mod_dc`` prints the summing-node common mode less vcmi 16 cycles after release
       (``sum_cm_release_v``): tt -10.3, ss_cold -12.3, ss_hot -10.6, ff_cold -10.9, ff_hot -10.6 mV.
   * - R9
     - The trim row could read the monitor copy (imon) instead of the OTA currents, so a
       sample with iota1 8 % below imon would pass.
     - medium
     - imon only chooses the code; ``error_pct`` is the signed error of iota1 or iota2,
       whichever is larger, in the same mismatch sample.
     - ``bias_trim`` with 20 fixed seeds at every corner: tt -0.85 to +1.15, ss_cold +0.24 to +1.94, ss_hot -1.97 to -0.14, ff_cold -0.34 to +2.19, ff_hot -2.08 to +0.32 %.
   * - R10
     - A CMOS switch at mid-rail has no overdrive at ss_cold on this kit: a 0.6/1.2 um gate is
       9 kohm at tt and 48 kohm at ss_cold at 0.6 V, against the planned 400 ohm.
     - high
     - Every switch at mid-rail is a single NMOS on a bootstrapped gate (``bootgate``), lifted
       about 0.9 V above its node from a boost level below the supply (``boostref``). See R19
       to R22.
     - ``settle`` and ``mod_mean`` at every corner: tt 3.26, ss_cold 4.67, ss_hot 3.42, ff_cold 3.00, ff_hot 4.10 ns; ``mod_mean`` tt 0.0078, ss_cold 0.0000, ss_hot 0.0078, ff_cold 0.0078, ff_hot 0.0078 FS.
   * - R11
     - The common-mode loop has 12.1 and 9.0 dB at tt and -1.3 dB in phase 1 at ff_hot, because
       the input pair and the tail, near triode, carry the output common mode back through Cf.
     - high
     - Not fixed in this version. ``loops`` prints the low-frequency loop gain in both phases
       (``cmfb_lf_gain_db_phase2``, ``cmfb_lf_gain_db_phase1``) beside ``cmfb_pm``. The
       attempt in ``doc/notes/ota-headroom-attempts.md`` (1 um tail, wider stack) gave less, not
       more: 9.3 and 6.0 dB at tt, 3.6 and -4.4 dB at ff_hot.
     - ``loops`` at every corner: phase 2 tt 12.0, ss_cold 17.8, ss_hot 14.3, ff_cold 6.6, ff_hot 4.5 dB; phase 1 tt 8.9, ss_cold 15.0, ss_hot 12.0, ff_cold 2.8, ff_hot -2.1 dB. Still negative in phase 1 at ff_hot.
   * - R12
     - The input pair sits below Vdsat at every corner, because the references come from
       rppd drops fed by mirrors at unequal Vds.
     - medium
     - Not fixed in this version. ``ota_dc`` prints each stack device's Vds - Vdsat from node
       voltages and bench copies of the devices, so no probe enters the core.
     - ``ota_dc`` at every corner, pair margin: tt -12, ss_cold +11, ss_hot -27, ff_cold -4, ff_hot -44 mV.
   * - R13
     - The settle figure was taken before the output had settled, and the steps were not
       0.25 V.
     - high
     - The settle bench holds phase 2 of each measured cycle 40 ns longer and times the step
       against the held level, refuses a level still moving, reads the level before the step
       ahead of the comparator's precharge kick, and prints the step's error; a project row
       holds it within 1 %. The extractor test has a slow-tail case.
     - ``settle_step`` at every corner: tt 0.24, ss_cold 0.28, ss_hot 0.37, ff_cold 0.19, ff_hot 0.24 %. ``tests/test_settle.py``.
   * - R14
     - boost_n's margin is thinnest at ff_cold (46.3 deg against 45).
     - low
     - Not fixed in this version; the faster boosters of the recorded attempt gave 49.2 deg
       there but cost power.
     - ``boost_n_pm``: tt 50.2, ss_cold 52.6, ss_hot 57.0, ff_cold 46.3, ff_hot 51.4 deg.
   * - R15
     - bit dips from 1.32 to 1.10 V for 0.2 ns at each rising edge of phi1 at ff_hot.
     - low
     - The clock driver takes bit through one small inverter, so the select gates no longer kick
       it. ``mod_dc`` prints the lowest held high level and the highest held low level. A held
       0 still rises to about 0.13 V at tt, and at tt one counted cycle decides twice within
       0.7 ns after phi1 rises (``doc/notes/bit-output-dips.md``); a retimed bit is left to the
       control logic.
     - ``mod_dc``: lowest held high level tt 1.194, ss_cold 1.074, ss_hot 1.075, ff_cold 1.314, ff_hot 1.316 V; highest held low level tt 0.010, ss_cold 0.008, ss_hot 0.008, ff_cold 0.012, ff_hot 0.012 V.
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
       times its wall time with the cores shared (``mod_dc`` 60 minutes).
     - CI time in the README: 1444.45 s wall, 10199.34 s user, 37.40 s sys.
   * - R18
     - A fixed 50 mV saturation margin does not fit at ss_hot; the slack must be shared.
     - high
     - ``ota_dc`` holds each device to its own share (tail 20, pair 15, NMOS cascode 10, PMOS
       cascode 15, load 30 mV) and prints the smallest margin less its share
       (``stack_margin_v``). The first build's OTA misses them; see the attempt note.
     - ``ota_dc``: tt -27, ss_cold -39, ss_hot -96, ff_cold -19, ff_hot -59 mV.
   * - R19
     - A bootstrapped reset or cmc switch never turns on in reset, and the 0.3/0.6 um cmc switch
       is 45 to 135 ns at ss_cold.
     - high
     - Reset and cmc switches stay CMOS (reset 6/12 um, cmc 1.4/2.8 um). Each boost capacitor
       charges during its switch's off phase while rst is held with the clocks running.
     - ``stress`` starts every boost capacitor at 0 V and prints the boost level at reset
       release: tt 1.022, ss_cold 0.990, ss_hot 0.944, ff_cold 1.029, ff_hot 0.912 V. ``mod_dc`` prints the summing-node common mode after release (R8).
   * - R20
     - Half the run cost does not bring CI within 30 minutes; the plan sets 0.4 of the first
       build's, with the bootstraps in.
     - high
     - See R17. The bootstraps add 52 MOS net, which takes back what the clock driver saved.
     - Side by side on one machine: 1.06 of the first build's CPU time with the switches in
       (``doc/notes/modulator-run-time-ratio.md``), so the 0.4 budget is missed.
   * - R21
     - Gates boosted by the full supply exceed 1.32 V at ff_cold.
     - medium
     - The boost level comes from two NMOS diodes below the supply, about 1.0 V, and the
       drivers' pull-downs are cascoded from it. The ``switch_stress`` row (our own, because
       signoff does not check device voltages) holds the largest Vgs, Vgd or Vds of every device
       on a boosted node to 1.32 V, from power-up through reset release.
     - ``switch_stress`` at every corner: tt 1.187, ss_cold 1.236, ss_hot 1.161, ff_cold 1.192, ff_hot 1.066 V.
   * - R22
     - A shared boost on vcmi drains the vcmi replica.
     - medium
     - The shared drivers' bottom plates stand on a buffered copy of vcmi with 50 uA of its
       own, inside ``boostref``.
     - ``mod_dc`` prints the summing-node common mode less vcmi while converting
       (``sum_cm_error_v``): tt +3.4, ss_cold +2.9, ss_hot +2.2, ff_cold +3.9, ff_hot +2.3 mV.

Checked and found sound by the review: the loop's signs, delays and coefficients (g = 2 c1), the
resonator sign and zero, the common-mode charge of every branch, kT/C, the trim range and the
bias start-up limits. The transmission-gate overdrive that the review also accepted is wrong on
this kit (R10).
