Design review
=============

The plan was reviewed before any circuit existed. Each finding is listed with
the case that failed, its severity, the change made and the test or run that
covers it in this project. Figures are from ``signoff run signoff/kunra.toml``
on the schematic (kind models, four corners).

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
       highest GBW of the three common-modes, at least 5 at every corner
       (least 5.28, ff_cold). Loop bench at ss_hot.
   * - R2
     - gm1 taken from the square law in moderate inversion left GBW near
       7.5 MHz at ss_hot.
     - blocks a binding row
     - Pairs sized from simulated gm at 5 and 20 uA, Ib = 10 uA, output stage
       at 100 uA.
     - Row gm_flatness (stage bench, input-stage gm over common-mode, at most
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
       without dvdd.
     - Modes bench, which comes with the test mode and is not built yet.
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
     - Loop bench at ss_hot with res bcs, a crossing outside CI, not run yet.
   * - R7
     - The loop bench left out the inverting-input load, so the phase margin
       read high.
     - minor
     - Loop broken at inn by a series source carrying the DC offset and the
       AC stimulus.
     - Row loop_method (follower bench at tt): closed-loop bandwidth of the
       follower against the one predicted by the loop bench, 0.8 %.

Second review
-------------

The second review read the plan again, with the test mode in view. Its cases
all concern parts that are not built yet, so each rule is written into the
Test mode description (sections Serial order and Safety) and the case stands on the pending
list until its part exists.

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
     - Modes bench with both lines held high; not built yet.
   * - 2
     - No binding row sees a test mode work, the switch loop unlatch, or
       9·f·g stay small.
     - breaks a function
     - Rows latch_release, switch_loop and switch_loop_shifted added at every
       corner; rows for the codes and the atest current come with the mux.
     - Latch, cmsweep and shifted benches; modes and testpin benches not
       built yet.
   * - 3
     - The serial bit order of the mode code is undefined, so a tester and a
       register can disagree and select the wrong mode.
     - breaks a function
     - Most significant bit first, tm_dout in the same order, worked sequence
       for 001.
     - Register bench with that sequence; not built yet.
