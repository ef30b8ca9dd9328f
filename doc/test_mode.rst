Test mode
=========

The test mode lets a production tester run each input pair on its own and
measure each tail current at the atest pin. A three-bit code is shifted into
the test register on dvdd, four level shifters carry its one-hot mode lines to
avdd, and the test mux acts on the switch gates and on the cascode gates of
the two tail copies inside kunra_input. In normal mode every path of the mux
is off and atest is open.

Codes
-----

=====  ==============  ===========================================================
Code   Mode            Analog action
=====  ==============  ===========================================================
000    normal          switch gates on vswn and vswp, copies off, atest open
001    N pair only     MSWP gate to avss (P pair starved), MSWN gate to avss
010    P pair only     MSWN gate to avdd, MSWP gate to avdd
011    P tail copy     MTPC through its cascode to atest
100    N tail copy     MTNC through its cascode to atest
101    normal          reserved
110    normal          reserved
111    normal          reserved
=====  ==============  ===========================================================

Test register
-------------

kunra_testreg (rtl/kunra_testreg.sv) runs on dvdd from the kit's standard
cells. It has a three-bit shift register and a one-hot mode register of four
flops. Both are cleared by tm_rst_n, which is asynchronous and active low.
The mode lines come straight from the mode flops, so the analog never sees a
partly shifted code or a decode glitch.

=========  =========  ==========================================================
Port       Direction  Function
=========  =========  ==========================================================
tm_rst_n   input      clears both registers while low
tm_clk     input      shift and update clock, rising edge, up to 10 MHz
tm_din     input      serial data, most significant bit first
tm_upd     input      low: tm_clk shifts; high: tm_clk loads the mode register
tm_dout    output     most significant bit of the shift register
n_only     output     code 001, with its complement n_only_b
p_only     output     code 010, with its complement p_only_b
p_copy     output     code 011, with its complement p_copy_b
n_copy     output     code 100, with its complement n_copy_b
=========  =========  ==========================================================

The shift register holds while tm_upd is high. The reserved codes and 000
clear all four mode lines. With dvdd absent every output is low.

Serial order
------------

The code is shifted in most significant bit first on rising edges of tm_clk
while tm_upd is low. tm_dout presents the most significant bit of the shift
register, so a code that is shifted out comes back in the same order as it was
sent. The mode register loads on a rising edge of tm_clk while tm_upd is high.

Code 001 (N pair only) is loaded by this sequence, starting from reset:

=====  =======  ======  ========================================
Edge   tm_upd   tm_din  Shift register after the edge (b2 b1 b0)
=====  =======  ======  ========================================
1      0        0       000
2      0        0       000
3      0        1       001
4      1        x       001, mode register loads N pair only
=====  =======  ======  ========================================

The reverse order (1, 0, 0) loads 100 (N tail copy). The register bench drives
exactly these two sequences.

Serial timing
-------------

The tester moves tm_din, tm_upd and tm_rst_n on the falling edge of tm_clk.
The register was taken through the stock OpenROAD flow with tm_clk at 10 MHz,
inputs up to 10 ns after the falling edge, tm_dout sampled on the next falling
edge and a 5 % derate (flow/kunra_testreg.sdc). The flow figures are in the
README.

==========================================  ===========
Parameter                                   Value
==========================================  ===========
tm_clk period, least                        100 ns
input change after the falling tm_clk edge  0 to 10 ns
tm_rst_n release                            with the other inputs, on a falling edge
tm_dout valid                               before the next falling edge
==========================================  ===========

Level shifters
--------------

Each mode line crosses to avdd through kunra_levelshift, a cross-coupled
latch of hv devices whose NMOS inputs take the line and its complement. Two
NOR gates give the avdd outputs, so they are never high together. The latch is
biased toward its inactive state while avdd ramps with dvdd absent (unequal
loads and two small cap_cmim). The latch would keep its last state when dvdd
drops with a line high, so a third branch clears it once both inputs are low.
That branch draws about 20 nA from avdd while dvdd is present, through a long
PMOS on pidle, a bias line of its own from kunra_bias. A restorer on the
stack node of each NOR holds that node while both of its PMOS are off.

Test mux
--------

kunra_testmux is static hv logic on avdd. Each single-pair code first opens
the transmission gates between the switch gates and their references, then
turns on a hold pull on the switch that must turn off, and last a force pull
on the switch that must carry the whole tail. The force pulls are starved to
about 0.15 of a tail unit by a device on nstarve or pstarve, two bias lines
of kunra_bias at the current density of ntail and ptail that feed nothing
else, so the forced gate and the tail node behind it move over a few
microseconds, and the charge of the tail node never lifts the switch path past
1.1 Ib. On leaving a single-pair code the force is released first and the
forced gate's transmission gates close, and then the hold ends and the held
gate's transmission gates close. Every pull and transmission gate reaches its
switch gate through about 300 kOhm, so a switch gate moves with a time
constant of about 30 ns (gswn) to 60 ns (gswp) whatever drives it. Every node inside a series stack of the gates has a
restorer to the far rail, gated by the input of the device below it, so no
node floats in any code (Design notes, section Operating point of the shipped
netlist). An earlier mux held the off switch about 2 us longer than the
force, through a starved delay, hung its starved pulls on ntail and ptail,
and had 2 pF reservoirs on vswn, vswp, ntail and ptail; all of these were
taken out (Design notes, sections Lingering holds taken out, Operating point
of the shipped netlist and Reservoirs taken out).

The N-only and P-only requests are interlocked after the shifters. Each
request needs its own line high and the other line low, so both lines high
is normal mode. On each switch gate, a pull of one code starts only once the
opposite pull of the other code has ended (the P hold waits for the N force
on gswp, the P force for the N hold on gswn, and the other way round). The
two holds may overlap, because both turn their switches off. A mode register
that powers up with both bits set, or a shifter that rises faster than
another falls, therefore never connects avdd to avss through the mux.

In the copy codes the mux drives gcp from pcc or gcn from ncc through a
transmission gate instead of its off rail, with the same break-before-make
order.

Tail copies
-----------

Each copy is one unit of its tail array (MTNC in the N tail, MTPC in the P
tail), so it carries one tenth of the tail current. A cascode sits on each
copy, and its gate is the switch: the mux drives gcn between ncc and avss,
and gcp between pcc and avdd. No switch is in series with the copied current.
Both copy drains connect to atest.

kunra_bias makes ncc and pcc from replicas of the copy stacks. A replica tail
of 1.1 units fed one unit's current sits at the edge of triode and tracks the
vdsat of the tail, and a diode-connected cascode replica above it, run at
about ten times the current density of the real cascode, adds the margin. The
N copy unit sits near 0.36 V and the P copy unit 0.23 V to 0.30 V below avdd,
so both stacks stay saturated with atest held anywhere from 0.5 V to 2.5 V at
3.0 V. The two replicas add 2.05 uA to the supply current at tt.

The N copy error is almost all systematic. The copy unit sits near 0.36 V
while the tail node tn sits at 0.5 V to 0.85 V, and the hv NMOS current still
rises by about 5 %/V there. Mismatch between a copy and its tail is not
simulated. From the kit's mismatch figures, one N unit against the mean of
ten gives a sigma of about 2 % (P about 0.8 %).

Mode windows
------------

Forcing a switch moves the supply current by design, by about 40 uA at
VDD/2. MSWP has its body on avdd, so with its gate at avss it conducts only
once tp passes about 1.45 V. Each single-pair code therefore works inside a
common-mode window, and its pair currents are judged only there.

=====  ===============  ================================================
Code   Window           Outside the window
=====  ===============  ================================================
001    1.5 V and above  the P pair keeps its tail (MSWP cannot take it)
010    1.6 V and below  the N pair keeps part of its tail
=====  ===============  ================================================

Both windows hold VDD/2, which is where the tester works.

Tester procedure
----------------

1. Hold tm_rst_n low while dvdd comes up, then release it.
2. Set the input common-mode to VDD/2 with the amplifier as a follower.
3. Shift in the code, most significant bit first, with tm_upd low, then give
   one tm_clk edge with tm_upd high.
4. Wait 10 us, then measure (supply current, follower output, or the atest
   current with the pin held between 0.5 V and 2.5 V).
5. Load 000, or pulse tm_rst_n, to return to normal mode.

In 011 the P copy sources about 0.97 uA out of atest, and in 100 the N copy
sinks about 1.0 uA into it. In every other code atest carries leakage only.

Verification
------------

The register is checked on its RTL by a self-checking bench and a reset test
in Icarus (rows logic_bench and logic_reset), and at transistor level from
its synthesised netlist by the testreg deck, which also holds every mode line
and tm_dout low with dvdd absent (row testreg_off). The shifters and the mux
are checked from kit cells on dvdd by the testmux deck. The whole circuit,
with the register at transistor level, runs through the changes that move
the analog in three modes decks, one per common-mode, and the testpin deck
holds each copy against its tail unit with the pin at 0.5 V to 2.5 V.

The modes decks raise avdd over the first microsecond and the reference over
the second, and the amplifier has settled by 6 us, when dvdd rises with
tm_rst_n low (dvdd late). The switch paths are judged from 5 us on. The
register is released at 9 us and the codes follow from 12 us, 10 us apart.
After dvdd drops at 102 us, dvdd comes back at 112 us with tm_rst_n held
high, so the register takes whatever code its flops find. The post-processing
reads that code from the mode lines and judges the amplifier in the mode that
the mux makes of it.

Before dvdd arrives nothing is judged. In the CI run of this release both
switch paths reached 11.5 uA at tt about 2.3 us into the deck, while the
reference rose and the amplifier started (modes_mid and testpin decks), which
is above 1.1 Ib; no row holds the amplifier's own start-up. At tt the register
came up from tm_rst_n high in code 001 (n_only high).

=========================  =============================================================
Row group                  Holds at every corner
=========================  =============================================================
modes_switch_peak_*        each switch path at or below 1.1 Ib from 1 us before dvdd
                           arrives through every code change
modes_switch_state_*       the smaller switch current at most 1 uA at the end of each code
modes_idd_step_*           supply current 5 us after each change within 2 % of the code's
                           settled value
modes_dvdd_absent_*        supply current after dvdd drops in 001 within 2 % of normal
modes_working_pair_*       the working pair at least 35 uA in 001 and 010 in their windows
modes_starved_pair_*       the starved pair at most 1 uA in their windows
modes_follow_*             follower error at most 12 mV at the end of each code in its window
modes_atest_*              0.9 uA to 1.1 uA out of atest in 011, the same into it in 100,
                           at most 1 nA in every other code
modes_reset_high_peak_*    each switch path at or below 1.1 Ib while dvdd comes up with
                           tm_rst_n high
modes_reset_high_atest_*   atest within 0.1 uA of the copies that the register's lines
                           call for, once dvdd is up with tm_rst_n high
modes_clamp_*,             the clamp that stands for the reference source's compliance
testmux_clamp,             carries at most 1 nA over the whole deck, start-up included
testpin_clamp
testmux and shifter        rest without dvdd, dvdd drop, delays, static current,
                           break-before-make, interlock, gate levels
=========================  =============================================================

The figures of each run are in the datasheet, and signoff/pending lists what
is not met. The test-mode decks start from zero supplies, run with gmin at
1e-11 S, backward Euler and a 20 ns step limit, and model the bench's
reference source with 1 pF, 100 MOhm and a clamp diode to avdd (Design notes,
sections Simulator tolerances of the test-mode decks and Lingering holds taken
out). The clamp's current is a figure of every deck and stays near 0.03 nA.

Reruns with gear of the second order
------------------------------------

The modes decks integrate with backward Euler, which damps. The change that
holds each deck's largest switch peak was run again from a saved state with
gear of the second order at 20 ns, 5 ns and 1 ns step limits, at ff_cold,
where every deck has its largest peak. scripts/gear_rerun.py runs the deck as
it is up to 0.2 us before the tester's first edge of that change, takes every
node voltage there, and runs the change for 10 us from that state
(``make gear-reruns``). The runs below used the run folders of ``signoff
sim`` of the three decks at ff_cold in a scratch copy of the project with the
netlist of this release (input stage extracted).

===========  ====================  ================  =========  =========  =========
Deck         Change                Backward Euler    20 ns      5 ns       1 ns
===========  ====================  ================  =========  =========  =========
modes_low    normal_to_p_only      10.836 uA         10.837 uA  10.837 uA  10.837 uA
modes_mid    n_only_to_p_only      10.840 uA         10.839 uA  10.840 uA  10.840 uA
modes_high   p_only_to_n_only      10.324 uA         10.325 uA  10.325 uA  10.325 uA
===========  ====================  ================  =========  =========  =========

The peaks agree within 1 nA, so the damping of backward Euler does not hide
any part of them.

Code matrix
-----------

The full matrix of code changes at transistor level is too long for CI.
``make modes-matrix`` runs records/modes_matrix.toml: one deck per
common-mode (0.05 V, VDD/2, VDD-0.05 V) that loads the 56 ordered pairs of
the eight codes in one sequence (kunra/stimulus.py, 622 us), then a reset,
dvdd dropped and dvdd back with tm_rst_n high, judged by the same rows as the
modes benches, with the copy codes judged at their worst visit. The last run,
before the present decks, was at tt only (backward Euler, input stage
extracted): every matrix row was met, with the switch path at most 10.70 uA.
The matrix has not been run with the present decks, nor at ss_hot, ss_cold or
ff_cold; signoff/pending keeps it open. The full matrix of codes does run on
the RTL in the register bench.
