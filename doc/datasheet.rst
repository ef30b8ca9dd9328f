KUNRA datasheet
===============

KUNRA is a rail-to-rail input, constant-transconductance buffer amplifier for
the 3.3 V analog supply of IHP SG13G2. It drives a column SAR ADC and
current-sense inputs, normally as a unity-gain follower into 2 pF, with a
unity-gain bandwidth above 8 MHz that stays within a ratio of 1.35 from rail
to rail. It is built from sg13_hv devices, cap_cmim and rppd, works from
3.0 V to 3.6 V and from -20 C to 85 C, and has a serial test mode for the
production tester.

Block diagram
-------------

::

    ibias ──► kunra_bias ── nbias ncas ntail ptail pbias pload, vswn vswp, ncc pcc
                   │                 ▲
                   ▼                 │ holds and forces on vswn and vswp
              kunra_testmux ─────────┘
                   ▲     └── gcn gcp ──────────────┐
                   │                               ▼
    inp, inn ─────────────────────────────► kunra_input ─ dn dp ─► kunra_summing ─ s1 ─► kunra_output ──► out
                   │                        pairs, tails, switch,   folded cascode       CS, Cc, Rz
                   │                        tail copies ─ tcn tcp ─► atest
              kunra_levelshift x4 (avdd)
                   ▲
              kunra_testreg (dvdd) ◄── tm_rst_n tm_clk tm_din tm_upd ──► tm_dout

The input stage has complementary N and P pairs. Near either rail a current
switch steers the tail current of the pair that is running out of headroom
through a 1:3 mirror into the other pair, so the working pair carries four
times its own tail current. In the middle both pairs carry their own tail, and
the square-law sum of gm is the same in all three regions. A folded-cascode
summing stage with a degenerated PMOS mirror drives an NMOS common-source
output stage, compensated by a 1.2 pF cap_cmim in series with an rppd nulling
resistor of about 4 kOhm.

Pins
----

==========  =========  ================================================  ======================================================
Pin         Direction  Level                                             Function
==========  =========  ================================================  ======================================================
avdd        supply     3.0 V to 3.6 V                                    analog supply
avss        supply     0 V                                               analog and logic ground
dvdd        supply     1.08 V to 1.32 V                                  test register supply, may be absent
ibias       input      10 uA sunk                                        reference current
inp         input      avss to avdd                                      non-inverting input
inn         input      avss to avdd                                      inverting input
out         output     0.1 V to avdd-0.1 V at the four sign-off corners  amplifier output, 2 pF load
atest       analog     0.5 V to 2.5 V                                    tail-current copy in codes 011 and 100, open otherwise
tm_rst_n    input      dvdd logic                                        test register reset, active low
tm_clk      input      dvdd logic                                        test register clock, up to 10 MHz
tm_din      input      dvdd logic                                        serial code, most significant bit first
tm_upd      input      dvdd logic                                        low to shift, high to load the mode
tm_dout     output     dvdd logic                                        serial readback
==========  =========  ================================================  ======================================================

Operating conditions
--------------------

===============================  ================================
Parameter                        Range
===============================  ================================
avdd                             3.0 V to 3.6 V
dvdd                             1.08 V to 1.32 V, or absent
Temperature                      -20 C to 85 C
Reference current into ibias     10 uA
Load                             2 pF
Input common-mode                avss to avdd
===============================  ================================

The system holds tm_rst_n low while dvdd comes up. With dvdd absent the
amplifier is in normal mode.

Electrical characteristics
--------------------------

The table gives each figure at the four corners of the sign-off run
(``signoff run signoff/kunra.toml``, the run that CI makes): tt (3.3 V,
27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V,
-20 C). Rows marked "extracted, sim" come from benches that no row holds,
which the sign-off run skips. ``make datasheet`` runs them with ``signoff
sim`` at the same corners and writes the tables (scripts/datasheet.py). A
cell reads "not run" where a bench gave no figure. Slow and fast corners take the kit's worst and best cap and res
corners with them. The view "extracted" means that the input stage runs from
its extracted layout (capacitance only) and the other blocks from their
schematics with estimated wire loads. The view "model" is the Verilog-A
model, with its parameters taken from the blocks at the same corner. The
amplifier is a follower with its input through 1 kOhm, or its loop broken at
inn with the output held at VDD/2, as the Benches section of the README
describes. Noise comes from .noise with the 1 kOhm source resistor made
silent, so it is the amplifier's own.

.. include:: datasheet_tables.rst

The GBW rows hold the output at VDD/2, so they do not show the follower near
the rails, where MO1 or MO2 leaves saturation. The follower's closed-loop
bandwidth over the output range is given in its own rows, from the CI run of
``signoff run signoff/kunra.toml`` with the input stage extracted, and a row
of the project's own holds it to at least 8 MHz from 0.15 V to VDD-0.15 V.

The output range of the pin table, 0.1 V to avdd-0.1 V, is the range over
which an inverting stage of gain -1 keeps its small-signal gain within 1 % of
its value at mid-supply, which is a loop gain of at least 40 dB. The swing
bench builds that stage with 100 kOhm at the input and in the feedback about
VDD/2, so the output drives 100 kOhm to VDD/2 and 2 pF, and it sweeps the
input past both rails. The rows Output range, low end and high end give the
ends that the gain reaches at each corner. In ``signoff sim
signoff/kunra.toml swing`` at the four corners (input stage extracted) the
narrowest range was 0.064 V to VDD-0.092 V, at ss_hot, so the pin table's
range holds at those four corners. It fails at 85 C with fast transistors at
3.0 V and 3.6 V and with typical transistors at 3.6 V, where the high end is
more than 0.1 V below avdd.

In the middle of the common-mode range each pair device runs at a gm/Id near
10 V^-1, an inversion coefficient near 6, which is moderate rather than the
strong inversion that the specification describes. Between Ib and 4 Ib the
gm of each pair therefore rises as about I^0.58 rather than I^0.5, and with one
1:3 switch a side that sets a floor of about 1.2 on the input-stage gm
flatness (1.155 in square law). The input stage table gives gm/Id and the
exponent at every corner, from ``signoff run signoff/kunra_input.toml`` on the
extracted input stage.

Limits of the specification: GBW at least 8 MHz and phase margin at least
55 deg at every corner and at 0.05 V, VDD/2 and VDD-0.05 V; GBW maximum over
minimum at most 1.35; DC gain at least 65 dB; offset sigma at most 3 mV;
follower DC error at most 12 mV in every sample; supply current at most
350 uA at tt.

Typical curves
--------------

Each curve is from ``make sim`` at tt with the input stage extracted.

.. image:: gbw_cm_tt.png

.. image:: open_loop_tt.png

.. image:: ramp_tt.png

.. image:: step_tt.png

.. image:: noise_tt.png

.. image:: rejection_tt.png

.. image:: kunra_input_layout.png

Test mode
---------

The test register takes a three-bit code, most significant bit first on
rising edges of tm_clk while tm_upd is low, and loads it into the mode
register on a rising edge of tm_clk while tm_upd is high. tm_dout returns the
shift register's most significant bit. The codes, the serial timing and the
tester procedure are in the Test mode description.

=====  ==============  ===========================================================
Code   Mode            Analog action
=====  ==============  ===========================================================
000    normal          no pull on vswn or vswp, copies off, atest open
001    N pair only     vswn held at avss (N switch off), vswp forced low: P pair starved
                       (common-mode 1.5 V and above)
010    P pair only     vswp held at avdd (P switch off), vswn forced high: N pair starved
                       (common-mode 1.6 V and below)
011    P tail copy     one tenth of the P tail out of atest
100    N tail copy     one tenth of the N tail into atest
101    normal          reserved
110    normal          reserved
111    normal          reserved
=====  ==============  ===========================================================

The tester works at VDD/2, loads a code, waits 10 us, and then measures the
supply current, the follower output or the atest current.

Not simulated
-------------

- The shifters and the test mux in normal mode for most amplifier rows. The
  benches of the amplifier other than latch (loop, cmsweep, dcgain, offset,
  track, stage, shifted, copy, follower, method and the datasheet benches)
  run on kunra_core, the analog netlist of normal mode, because with the
  shifters and the mux beside it gmin and source stepping move the logic
  nodes, the pulls conduct on the way, and the operating point failed at tt
  and ss_cold where kunra_core converges. The mux acts on vswn and vswp
  themselves, so in normal mode the product differs from kunra_core only by
  four off pulls on those two references; their leakage is at most 1 nA at
  every corner (row testmux_pull_leak). The latch bench, the top-level benches
  (ramp, idd, powerup) and the test-mode benches include the shifters and the
  mux.
- Mismatch outside the offset and tracking benches (40 samples at ss_cold).
  The tail copies, the test mode and the datasheet benches run on the
  nominal models only.
- Layout of any block other than kunra_input. The bias, summing, output,
  shifter and mux blocks are schematics with estimated wire loads, and the
  extraction of kunra_input is capacitance only.
- The test register after place and route at transistor level. The
  transistor netlist comes from synthesis on the typical Liberty, without the
  clock tree or the buffers of the routed design.
- Noise in the time domain. The figures come from .noise at the follower's
  operating point, and ngspice devices are silent in transient.
- Loads other than 2 pF, apart from the 100 kOhm feedback pair of the swing
  bench.
- Supplies and temperatures between the four corners, apart from the crossing
  runs outside CI (doc/crossings.rst).
- Every code-to-code change at transistor level in CI. The full matrix runs as
  ``make modes-matrix``, with its result in the Test mode description.
- Latch-up, ESD, electromigration and ageing.
