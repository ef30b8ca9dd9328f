Test mode
=========

The register, level shifters and mux of the test mode are not built yet. The
tail copies that the mux will route to atest are part of kunra_input already.
This page holds the rules that the rest must follow, so that the register
bench, the modes bench and the tester all use one definition.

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

The register bench must drive exactly this sequence for 001, and the reverse
order (1, 0, 0) must load 100 (N tail copy).

Safety
------

The N-only and P-only lines pull both switch gates to opposite rails. They are
interlocked in the avdd domain, after the level shifters, so that neither pull
can turn on until the other one is off. Without this, a mode register that
powers up with both bits set, or a shifter that rises faster than it falls on a
change from 001 to 010, would connect avdd to avss through the mux. The modes
bench therefore also holds the state with both lines high.

Rows that come with the test mode, at every corner: the pair and switch
currents in each code, the atest current with its sign against a coarse limit,
and idd within 2 % of normal 5 us after every change of code.

Tail copies
-----------

Each copy is one unit of its tail array (MTNC in the N tail, MTPC in the P
tail), so it carries one tenth of the tail current. A cascode sits on each
copy, and its gate is the switch: the mux will drive gcn between ncc and avss,
and gcp between pcc and avdd. No switch is in series with the copied current.
Until the mux exists, kunra ties gcn to avss and gcp to avdd, and the copies
carry no current.

kunra_bias makes ncc and pcc from replicas of the copy stacks. A replica tail
of 1.1 units fed one unit's current sits at the edge of triode and tracks the
vdsat of the tail, and a diode-connected cascode replica above it, run at
about ten times the current density of the real cascode, adds the margin. In
scratch operating points of the schematic, the N copy unit sits near 0.36 V
and the P copy unit 0.23 V to 0.30 V below avdd, so both stacks stay
saturated with atest held anywhere from 0.5 V to 2.5 V at 3.0 V. The two
replicas add 2.05 uA to the supply current at tt (the same scratch points,
with and without them).

The copy bench holds both copy drains at the pin voltage with the cascode
gates on their biases and compares each copy with the sensed unit 0 of its
tail. The table gives the copy current in uA and its error against the tail
unit, from ``signoff run signoff/kunra.toml`` with the input stage extracted.

=======  =====  ==========  ===========  ==========  ===========
Corner   Pin    N copy      N error      P copy      P error
=======  =====  ==========  ===========  ==========  ===========
ss_cold  0.5 V  0.994 uA    -0.98 %      0.969 uA    -0.46 %
ss_cold  1.5 V  0.995 uA    -0.91 %      0.969 uA    -0.47 %
ss_cold  2.5 V  0.996 uA    -0.84 %      0.969 uA    -0.47 %
ss_hot   0.5 V  0.997 uA    -1.01 %      0.974 uA    -0.40 %
ss_hot   1.5 V  0.998 uA    -0.94 %      0.974 uA    -0.40 %
ss_hot   2.5 V  0.998 uA    -0.88 %      0.974 uA    -0.41 %
tt       1.5 V  1.000 uA    -1.64 %      0.972 uA    -0.54 %
ff_cold  0.5 V  1.005 uA    -2.25 %      0.970 uA    -0.64 %
ff_cold  2.5 V  1.007 uA    -2.12 %      0.969 uA    -0.66 %
=======  =====  ==========  ===========  ==========  ===========

The N error is almost all systematic. The copy unit sits near 0.36 V while
the tail node tn sits at 0.5 V to 0.85 V, and the hv NMOS current still rises
by about 5 %/V there. Mismatch between a copy and its tail is not simulated.
From the kit's mismatch figures, one N unit against the mean of ten gives a
sigma of about 2 % (P about 0.8 %). With each cascode gate on its off rail the
same bench sweeps the pin again, and the largest pin current of either copy is
6.2 pA (ss_hot, row copy_off).
