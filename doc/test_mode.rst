Test mode
=========

The test mode is not built yet. This page holds the rules that its register,
level shifters and mux must follow, so that the register bench, the modes bench
and the tester all use one definition.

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
