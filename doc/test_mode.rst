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
000    normal          no pull on vswn or vswp, copies off, atest open
001    N pair only     vswn held at avss (MSWN off), vswp forced low (MSWP on, P pair
                       starved)
010    P pair only     vswp held at avdd (MSWP off), vswn forced high (MSWN on, N pair
                       starved)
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

kunra_testmux is static hv logic on avdd that acts on the two switch
references, vswn and vswp, which stay wired to their switch gates in every
mode: no transmission gate, resistor or reservoir sits between a reference and
its gates. Four pulls act on the two references.

==============  =======================================  =======================================
Code            vswn                                     vswp
==============  =======================================  =======================================
000, 011, 100   no pull (leakage)                        no pull (leakage)
001 (N only)    hold to avss: MSWN off                   force toward avss: MSWP on
010 (P only)    force toward avdd: MSWN on               hold to avdd: MSWP off
==============  =======================================  =======================================

Each reference is fed by a current source on one side and capped by its
eleven-unit replica on the other (kunra_bias), so a pull never carries more
than about 1.1 Ib, and what moves the node is the pull's current less the
branch's spare current. A hold must win over its branch outright, so it is a
device that carries well over 1.2 Ib with its gate at the rail (3/2 NMOS on
vswn, 6/1 PMOS on vswp) and holds its reference within about 30 mV of the rail.
A force is one tail unit on vswp and two on vswn, just above the spare current
of the branch, so the forced reference walks over one to three microseconds
and stops short of its rail (vswp at 0.32 V to 0.45 V in 001, vswn 0.28 V to
0.37 V below avdd in 010; testmux deck on the schematic at the four corners,
``signoff sim``), which still turns its switch fully on inside the code's
window.

The order of each single-pair code is hold, then force; on leaving, the force
is released first, and the hold ends only once the forced reference is back.
Each hold has a state node (ln, lp_b) set by its request and reset by a
sink of one tail unit once the request is gone; while the state is set, a
sense device on the forced reference (a 1/6 PMOS on vswp, a 1/16 NMOS on
vswn) fights that sink, so the state holds until the reference is within
about 0.3 V of its normal level and then snaps off and draws nothing. The hold
gate follows its state through starved devices of about 60 nA both ways, with
a diode of 1/100 of the hold that takes the gate quickly through the range
where the hold carries far more than Ib. The hold's current thus grows and
fades over a few hundred nanoseconds and the held reference walks back; a
hold switched in a nanosecond kicked the switch path to 12.6 uA through the
gate-drain charge of MSWN (Design notes, section Test mux on the references).
Each force waits for its own hold to pass about half avdd (n_on, p_on_b).

The N-only and P-only requests are interlocked after the shifters. Each
request needs its own line high and the other line low, so both lines high
is normal mode. On each reference a pull of one code starts only once the
opposite pull of the other code has ended: a hold is set only while the other
request, and so the force on its reference, is off, and a force waits for a
detector that counts the hold on its reference as off (hn below about 0.8 V,
hp_b within about 0.9 V of avdd). The two holds may overlap, because both
turn their switches off. A mode register that powers up with both bits set,
or a shifter that rises faster than another falls, therefore never sets two
opposite pulls on one reference.

Every node inside a series stack of the mux and the shifters has a restorer
to the far rail, gated by the input of the device on its rail side, so no node
floats in any code and the restorer is off whenever that device conducts. The
mux has 114 transistors against 150 in the mux of the earlier releases.

In the copy codes the mux drives gcp from pcc or gcn from ncc through a
transmission gate instead of its off rail, with a break-before-make order.

kunra_testcore is kunra_core with the shifters and the mux beside it and the
four pulls on its two reference nodes, so in normal mode it is the analog
netlist of kunra_core and four off devices. The amplifier rows run on
kunra_core, because with the shifters and the mux in normal mode gmin and
source stepping still failed where kunra_core converges (design review, R19);
row testmux_pull_leak holds the leakage of the four pulls into the references
in normal mode at every corner, at most 1 nA. The netlist that ships runs
whole in the ramp, idd and power-up benches and the test-mode decks, which
start from zero supplies, and in the latch bench, which starts from a forced
latched state at full supply.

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
register is released at 9 us and the codes follow from 12 us, 10 us apart:
000 to 001, 001 to 010, 010 to 001, 001 to 000, 000 to 010, 010 to 000,
000 to 010 again, a reset from 010, 000 to 011, 011 to 100 and 100 to 001
(kunra/stimulus.py). That takes in the cases of the design review (R17, R18)
at every common-mode: 001 to 010 and back, 000 to 001, 000 to 010, and 010 to
000, 010 to 001 and a reset from 010. After dvdd drops at 122 us, dvdd comes
back at 132 us with tm_rst_n held high, so the register takes whatever code
its flops find. The post-processing reads that code from the mode lines and
judges the amplifier in the mode that the mux makes of it.

Before dvdd arrives nothing is judged, and no row holds the amplifier's own
start-up. In the ``.ci/run`` of this release (input stage extracted) the
switch paths at VDD/2 passed 1.1 Ib there, at 11.5 uA to 11.6 uA at tt, ss_hot
and ff_cold and 12.8 uA at ss_cold, between 1.9 us and 2.7 us, while the
reference rose and the amplifier started; at 0.05 V they stayed at or below
9.9 uA, and at VDD-0.05 V at or below 10.4 uA apart from 11.02 uA for an
instant at ff_cold. Whether the mux's own start-up state (the P hold's latch
begins set, with every node at zero) adds to that window was not examined.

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
                           order of holds and forces, interlock, reference and copy gate
                           levels, leakage of the pulls in normal mode
=========================  =============================================================

The figures of each run are in the datasheet, and signoff/pending lists what
is not met. The test-mode decks (modes, testpin, testmux) start from zero
supplies and integrate with gear of the second order, with a truncation
tolerance (trtol) of 1 and a 100 ns step limit (200 ns in the testmux deck); the bench's
reference source is ideal, with a clamp diode to avdd that stands for its
compliance (Design notes, section Test-mode decks on gear). The clamp's
current is a figure of every deck and stays below 0.03 nA.

Code matrix
-----------

The full matrix of code changes at transistor level is too long for CI.
``make modes-matrix`` runs records/modes_matrix.toml: one deck per
common-mode (0.05 V, VDD/2, VDD-0.05 V) that loads the 56 ordered pairs of
the eight codes in one sequence (kunra/stimulus.py, 622 us), then a reset,
dvdd dropped and dvdd back with tm_rst_n high, judged by the same rows as the
modes benches, with the copy codes judged at their worst visit.

It ran with this mux at the four corners (``make modes-matrix MATRIX_JOBS=8``,
input stage extracted, gear with trtol=1 and, at that time, gmin at 1e-11 S;
records/modes_matrix_table.md). Each deck had 110,000 to 119,000 time points
and took 1,280 s to 1,370 s of CPU time four at a time, or 2,290 s to 2,390 s
eight at a time. 36 of the 39 rows were met. The switch paths stayed at or
below 10.95 uA through every change (ff_cold, 0.05 V and VDD/2, 10 ns after
010 to 100, where the N copy turns on while MSWN still carries the N tail;
that peak was not examined further) and at or below 10.14 uA at VDD-0.05 V. The supply current 5 us
after each change was within 0.02 % of its settled value at tt, ss_hot and
ss_cold, but not at ff_cold: there the register came up in 010 when dvdd
returned with tm_rst_n high, and 5 us after dvdd began to rise the supply
current was still 5.40 %, 5.38 % and 6.54 % off at 0.05 V, VDD/2 and
VDD-0.05 V (at most 2 %). Entering 010 at ff_cold takes about 4.5 us: hp_b
falls through the dead range of the hold on 60 nA, the P force waits for hp_b
to pass half avdd, 2.6 us after the change, and vswn then walks for about 2 us
(testmux deck on the schematic at ff_cold, ``signoff sim``); the same entry by a load settles within 5 us, and
dvdd's own rise adds about 1 us before the register's lines move. A force that
waits only until the hold carries a few Ib, and a faster hold turn-on, are the
next changes; signoff/pending keeps the row open. The full matrix of codes
also runs on the RTL in the register bench.
