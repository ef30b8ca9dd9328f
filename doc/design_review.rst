Design review
=============

The plan was reviewed before any circuit existed. Each finding is listed with
the case that failed, its severity, the change made and the test or run that
covers it in this project. Figures are from ``signoff run signoff/kunra.toml``
(kind models, four corners) with the input stage simulated from its extracted
layout, unless a row says otherwise.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A bottom NMOS mirror sized for offset put a pole near 6 MHz inside the
       GBW band at VDD-0.05 V, ss_hot.
     - blocks a binding row
     - Signal mirror moved to the top as small degenerated PMOS devices; large
       NMOS sources on the quiet nbias.
     - Row mirror_pole (stage bench): mirror pole at the bottom rail over the
       highest GBW on the common-mode range, at least 5 at every corner
       (finding F2 below). Loop bench at ss_hot.
   * - R2
     - gm1 taken from the square law in moderate inversion left GBW near
       7.5 MHz at ss_hot.
     - blocks a binding row
     - Pairs sized from simulated gm at 5 and 20 uA, Ib = 10 uA, output stage
       at 100 uA.
     - Row input_gm_flatness in signoff/kunra_input.toml (inputgm bench on
       the extracted input stage, input-stage gm over common-mode, at most
       1.35 at every corner). Loop bench at ss_hot, VDD/2.
   * - R3
     - A second stable state of the switch loop with both switches on and the
       first stage dead.
     - breaks a function
     - Limiters under every 1:3 mirror source cap the diode side near
       1.13 Ib and the outputs near 3.4 Ib.
     - Row latch_release (latch bench, forced start with the N tail node at
       0.1 V, I(MSWN) at most 0.1 Ib after 5 us, every corner). Row startup
       (powerup bench at 0.05 V, VDD/2 and VDD-0.05 V).
   * - R4
     - Test-mode changes and an unknown mode after dvdd rises can reach that
       state.
     - breaks a function
     - One-hot mode register, forced-on gate released first, shifters inactive
       without dvdd (also when dvdd drops with a line high).
     - Modes benches (modes_low, modes_mid, modes_high) with the register at
       transistor level, every corner: rows ``modes_switch_peak_*``,
       ``modes_switch_state_*``, ``modes_idd_step_*`` and
       ``modes_dvdd_absent_*``. Testmux bench: rest without dvdd, dvdd drop.
   * - R5
     - Switch transitions overlap at 3.0 V, where 9·f·g reaches 1.
     - breaks a function
     - Tails and mirrors at low vdsat, replica switch references, switch
       overdrive about 0.08 V.
     - Row switch_loop (cmsweep bench prints both transition points, their
       gap, 9·f·g and the pair currents). Row switch_loop_shifted (shifted
       bench, both references 50 mV inward). Least gap 0.85 V at ss_cold,
       0.77 V with the references shifted.
   * - R6
     - A nulling resistor of 1.0 to 1.5 kOhm puts the zero in the right
       half-plane at ss_hot with res bcs.
     - minor
     - Rz about 4 kOhm, near four times 1/gm(MO1).
     - Row nulling_resistor (loop bench, gm(MO1)·Rz at least 1.1 at every
       corner). Loop bench at the crossing ss_hot with res bcs, recorded in
       the Crossings description.
   * - R7
     - The loop bench left out the inverting-input load, so the phase margin
       read high.
     - minor
     - Loop broken at inn by a series source carrying the DC offset and the
       AC stimulus.
     - Row loop_method (follower bench at tt): closed-loop bandwidth of the
       follower against the one predicted by the loop bench, 0.63 %.

Second review
-------------

The second review read the plan again, with the test mode in view. Each rule
is written into the Test mode description.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Both single-pair lines high (before the first reset, or while a shifter
       rises faster than it falls) connect avdd to avss through the mux.
     - breaks a function
     - Interlock of the two lines in the avdd domain after the shifters.
     - Testmux bench with both single-pair lines high (rows
       testmux_both_lines, testmux_pulls_both_lines) and with the rising line
       20 ns ahead of the falling one (rows testmux_interlock_np and
       testmux_interlock_pn), every corner. The register cannot set both
       lines after a reset, so that state is driven from kit buffers.
   * - 2
     - No binding row sees a test mode work, the switch loop unlatch, or
       9·f·g stay small.
     - breaks a function
     - Rows latch_release, switch_loop and switch_loop_shifted at every
       corner, and rows for every code and for the atest current with its
       sign.
     - Latch, cmsweep and shifted benches. Modes benches (rows
       ``modes_working_pair_*``, ``modes_starved_pair_*``, ``modes_follow_*``,
       ``modes_atest_*``) and testpin bench.
   * - 3
     - The serial bit order of the mode code is undefined, so a tester and a
       register can disagree and select the wrong mode.
     - breaks a function
     - Most significant bit first, tm_dout in the same order, worked sequence
       for 001.
     - Register bench (rtl/kunra_testreg_tb.sv) drives that sequence for 001
       and its reverse for 100 (row logic_bench). The testreg and modes decks
       load the codes in the same order at transistor level.

Review of the first release
---------------------------

These findings on the first release come from its figures and run logs.

.. list-table::
   :header-rows: 1
   :widths: 20 30 10 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Operating point
     - At ss_cold every offset and track sample, and several benches at one
       corner or more, reached their operating point only through ngspice's
       transient fallback, so a figure could come from the latched state.
     - blocks a binding row
     - ``rshunt=1e12`` in the simulator options; every point now converges
       without the fallback (Design notes, section Operating point
       convergence). Every bench that takes a figure from an operating point
       or a DC sweep writes both switch currents at each point.
     - Rows ``switch_state_*`` (smaller switch current at most 0.1 Ib) on
       loop, cmsweep, dcgain, offset, track, stage, shifted, follower, copy
       and inputgm at every corner, and on the 40 samples of offset and track.
   * - Stretch rows
     - gbw_flatness_stretch is missed and test_pin_copy had no bench.
     - minor
     - gbw_flatness_stretch stands on the pending list with its figure.
     - cmsweep bench; testpin bench for test_pin_copy.
   * - Nulling resistor
     - Rz is about four times 1/gm(MO1), where the first plan put it near
       1/gm, and no figure showed gm(MO1)·Rz.
     - minor
     - Rz is kept, because its left half-plane zero near the second pole
       buys phase margin (Design notes, section Phase margin with the
       planned nulling resistor).
     - Loop bench prints gm_rz_low, gm_rz_mid and gm_rz_high at every
       corner. Row nulling_resistor.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R8
     - Benches that read device currents inside kunra_input by name stop
       once the layout is extracted, because extraction renumbers devices.
     - blocks a binding row
     - kunra_input brings the supply-side sources of both switch paths, of
       both mirror outputs and of one unit of each tail out as sense ports.
       kunra ties them to their rails, and benches instance kunra_core with
       a 0 V source on each. tn and tp are labelled in the layout.
     - Every bench runs on the extracted input stage in CI. The latch bench
       starts from ``.ic`` on tn of the extracted core.
   * - R9
     - The code matrix at transistor level is far over the CPU budget.
     - blocks the test-mode rows
     - Full matrix on the RTL in Icarus, reduced changes at transistor level.
     - The logic bench runs every code, the reserved ones included, on the
       RTL. The modes decks run thirteen changes at transistor level at every
       corner with gear of the second order, in 5.6 to 6.5 CPU-minutes each
       with eight benches at a time (Design notes, section CPU time of CI).
       ``make modes-matrix`` runs all 56 code-to-code changes at transistor
       level; with the mux on the references it ran at the four corners with
       36 of its 39 rows met, the three misses at ff_cold after dvdd returns
       with tm_rst_n high (Test mode description, section Code matrix).
   * - R10
     - Rows on idd within 2 % of normal cannot hold when a switch is forced,
       and each single-pair code works only inside a common-mode window.
     - blocks a row
     - Supply current judged against the settled value of the new code,
       pair currents inside each window.
     - Modes benches at every corner: row ``modes_idd_step_*`` (supply
       current 5 us after each change within 2 % of the code's settled
       value), rows on the working and starved pair inside the windows of the
       Test mode description, section Mode windows.
   * - R11
     - No net could bias a PMOS cascode on the tail copy.
     - minor
     - kunra_bias makes ncc and pcc from replicas of the copy stacks.
     - Rows copy_n and copy_p (copy bench, copy against one tail unit with
       the pin held from 0.5 V to 2.5 V, at most 5 % at every corner), row
       copy_off (pin current with the gates off, at most 1 nA), and the copy
       current table in the Test mode description.

Review of the complete release
------------------------------

The review of the complete release reported fifteen findings (F1 to F15).
The table lists those that the project has changed so far.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Eight draws of 40 samples at ss_cold gave an offset sigma at VDD-0.1 V of
       2.29 mV to 3.43 mV, and three missed 3 mV.
     - blocks a binding row
     - N pair 16/4, summing mirror 14/0.6 with 3 um degeneration, MB at
       38 uA, Cc 1.2 pF (Design notes, section Offset at any draw).
     - Rows offset_low_pooled, offset_mid_pooled and offset_high_pooled
       (offset bench, 200 samples at ss_cold, at most 2.4 mV): 1.91 mV at
       VDD-0.1 V in ``signoff sim`` with the input stage extracted, and 2.01 mV
       to 2.11 mV at the other three corners over 200 samples each. The split
       after the change comes from ``make offset-split``.
   * - F2
     - The mirror pole was judged against the highest GBW of three
       common-modes, below the peak at the N switch's gm bump.
     - misleads a reader
     - The stage bench finds the gm peak of each half of the common-mode range
       and adds both to the rails and the middle.
     - Row mirror_pole (stage bench): least 5.41 at ff_cold; the bench's
       highest GBW agrees with the 64-point cmsweep within 0.05 % at every
       corner.
   * - F3
     - The 1:3 mirrors were drawn end, O, D, O, O, end.
     - minor
     - Eight half units in the order O O O D D O O O with dummies, the
       limiters as eight equal units in the same order.
     - LVS match and row input_gm_flatness on the redrawn core
       (``signoff run signoff/kunra_input.toml``); layout fault
       layout_mirror_diode caught by LVS.
   * - F4
     - The P pair's n-well on tp (464.5 um2, 86.4 um) is in no simulation.
     - misleads a reader
     - One run outside CI with the well capacitance on tp.
     - Design notes, section Well capacitance on tp.
   * - F5
     - The follower's bandwidth falls near the rails while the datasheet called
       it flat.
     - misleads a reader
     - Follower bench at 0.1 V, 0.15 V, VDD/2, VDD-0.15 V and VDD-0.1 V at every
       corner; MO2 widened to 160/1.
     - Row follower_bandwidth (at least 8 MHz from 0.15 V to VDD-0.15 V):
       least 8.80 MHz at 0.15 V, ss_hot; datasheet electrical table.
   * - F14
     - lu_b and wide_space sat in signoff/kunra_input.toml, where signoff takes
       no figure from a command that does not read the netlist.
     - minor
     - The two rows stay only in signoff/kunra.toml, on the same GDS.
     - ``signoff run signoff/kunra_input.toml`` ends in SIGNOFF PASS.
   * - F15
     - The flatness pending reason blamed the rails and the bumps apart.
     - minor
     - The reason gives the single-switch bound, the measured exponent and the
       best figure.
     - signoff/pending, row gbw_flatness_stretch.
   * - F6
     - The amplifier rows ran on kunra_core, without the mux that ships
       between vswn, vswp and the switch gates; on kunra_testcore the loop
       bench found no operating point at ff_cold, VDD-0.05 V.
     - breaks a function
     - Restorers on every stack node of the mux and the shifters, and three
       bias lines of the logic apart from pbias, ntail and ptail (Design
       notes, section Operating point of the shipped netlist). The latch bench
       runs on kunra_testcore in normal mode.
     - Open: loop, follower, step, copy, stage and method lost or spoiled
       points on kunra_testcore at one or more corners (``signoff sim`` at
       the four corners), and the shifted bench at tt in a CI run, so they
       and the dc sweeps stay on kunra_core; signoff/pending, row
       shipped_path.
   * - F7
     - The test-mode rows held only with backward Euler and a clamp on the
       bench's reference; the clamp's current was never shown.
     - misleads a reader
     - Every test-mode deck prints the largest clamp current; the reference
       rises after avdd. The tail reservoirs of the mux went with the
       starved forces' move to bias lines of their own, and those on vswn and
       vswp after runs with 2 pF, 1 pF, 0.5 pF and none.
     - Rows modes_clamp_*, testmux_clamp and testpin_clamp (at most 1 nA);
       Design notes, section Reservoirs taken out. The reruns of the peak
       changes with gear of the second order are in doc/test_mode.rst or,
       where not made, in signoff/pending.
   * - F8
     - dvdd rose inside the amplifier's own start-up and the switch paths
       were judged only from 9.5 us; dvdd with tm_rst_n high was untested.
     - misleads a reader
     - dvdd rises at 6 us, after the reference settles, and the switch paths
       are judged from 5 us; a last change brings dvdd back with tm_rst_n
       high, and its code is read from the register's lines.
     - Modes decks: rows modes_reset_high_peak_* (at most 1.1 Ib) and
       modes_reset_high_atest_*, with the working, starved and follower rows
       judged in the decoded code.
   * - F9
     - The matrix judged only the last visit to 011 and 100; testreg's
       off_max_v had no row.
     - minor
     - The visit farthest from one tail unit stands for all; a row on
       off_max_v.
     - Test test_matrix_copy_worst_visit; row testreg_off (at most 0.2 V).
   * - F10
     - The model was held on GBW alone, and its phase margin read about
       10 deg above the transistors'.
     - misleads a reader
     - A first-stage pole and the summing mirror's pole on half of the
       current, each extracted from the blocks at every corner (Behavioural
       model, section First-stage poles).
     - Row model_phase_margin (at most 5 deg): 1.21 to 2.12 deg at the four
       corners (``.ci/run`` on a clean clone of this release).
   * - F11
     - The model's slew limit came from a static sweep and reversed the
       asymmetry of the edges; the stated cause was wrong.
     - misleads a reader
     - One limit for each edge from the transistor step bench, and the cause
       of each edge written out (Behavioural model, section Slew).
     - Row model_slew (at most 10 %): 2.36 % to 3.30 % at the four corners
       (same run).
   * - F12
     - The swing figure was the clamp level of a 10 mV error in a gain of -1,
       where the stage is already clamped.
     - minor
     - The output range where the inverting stage keeps its gain within 1 %
       of its mid-supply value, 100 kOhm to VDD/2 and 2 pF; the pin table's
       range is that figure.
     - Swing bench at the four corners: narrowest 0.064 V to VDD-0.092 V at
       ss_hot.
   * - F13
     - CI took about 190 CPU-minutes, three quarters in the modes decks,
       about 100 of the 120 minutes of a run on two cores.
     - blocks a landing
     - Modes and testpin decks on gear of the second order, longer step
       limits on the testmux and ramp benches, CPU time printed by
       ``.ci/run``.
     - ``.ci/run`` on a clean clone: 83.8 and 115.8 CPU-minutes in two runs
       of that work, then 294.0 with the decks back on backward Euler and
       350.6 in the release before, and 104.8 with the mux on the references,
       every test-mode deck on gear and signoff two benches at a time (R20);
       the finding stays open in signoff/pending (Design notes, section CPU
       time of CI).

Review of the test mux on the references
----------------------------------------

A review of the plan for the test mux on the references, with scratch runs
outside the project, reported four findings (R17 to R20). The runs named here
are this project's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R17
     - A pull limited at a few Ib does not slow the reference: with pulls of
       12 to 20 tail units the switch peaks were 11.1 uA to 12.4 uA.
     - blocks an own row
     - Holds strong (at least 1.2 Ib), forces of one tail unit on vswp and two
       on vswn, just above the branch's spare current; each hold gate driven
       both ways through starved devices, since a hold switched in a
       nanosecond gave 12.62 uA at 0.05 V, ff_cold (Design notes, section Test
       mux on the references, mux B).
     - Rows modes_switch_peak_low, _mid and _high (modes decks at the four
       corners, every change of the sequence, 001 to 010 and 010 to 001 at
       VDD/2, 000 to 001 at VDD-0.05 V and 000 to 010 at 0.05 V among them):
       largest 10.53, 10.38, 10.41 and 10.71 uA at 0.05 V (tt, ss_hot,
       ss_cold, ff_cold), 10.53, 10.39, 10.41 and 10.71 uA at VDD/2 and
       10.10, 10.11, 10.12 and 10.14 uA at VDD-0.05 V (``signoff sim`` of the
       decks as they ship, input stage extracted).
   * - R18
     - Leaving 010 at the top rail turned both switches on: vswp came back in
       60 ns while vswn was still high (11.53 uA at ss_cold).
     - blocks an own row
     - The hold ends only once the forced reference is sensed back within
       about 0.3 V of its normal level, and through a starved turn-off, so
       the held reference walks back over a few hundred nanoseconds.
     - Modes decks at the four corners and three common-modes with 010 to
       000, 010 to 001 and a reset from 010 (same figures); row
       testmux_order holds the sensed end of each hold (the forced reference
       back before the hold counts as off: 467 ns to 579 ns at the four
       corners, testmux deck on the schematic).
   * - R19
     - With the shifters and pull stacks in normal mode, gmin and source
       stepping failed where kunra_core converges.
     - breaks a function
     - The amplifier benches stay on kunra_core, which is kunra_testcore less
       the shifters and the mux; the mux's pulls act on vswn and vswp, so in
       normal mode the product differs only by four off devices; every bench
       of the whole top starts from zero supplies.
     - Row testmux_pull_leak (leakage of the four pulls into the references in
       normal mode, at most 1 nA at every corner): 0.016 nA to 0.028 nA
       (testmux deck on the schematic, ``.ci/run``). The
       idd bench now ramps its supplies from zero as the ramp bench does; the
       ramp, idd, power-up and test-mode decks run the shipped netlist at the
       four corners.
   * - R20
     - The CPU budget was not built from the work.
     - blocks a landing
     - Gear of the second order on every test-mode deck, a 100 ns step limit,
       the smaller mux, amplifier benches on kunra_core; CPU time, time
       points and devices of each deck recorded.
     - ``.ci/run`` on a clean clone printed 104.8 CPU-minutes, 63.4 of them
       in the twelve modes decks, against at most 100; open in signoff/pending
       (Design notes, section CPU time of CI).
