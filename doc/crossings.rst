Crossings
=========

The four corners of the sign-off pair slow transistors with slow passives and
fast with fast. The ranges of the specification also allow the crossings
below, and each block's shortest bench was run once at each of them, outside
CI, with the input stage simulated from its extracted layout and the other
blocks from their schematics. The corners are defined in
crossings/kunra_cross.toml and crossings/kunra_input_cross.toml, which include
the sign-off configurations and add only corners, so every row is judged with
its own limit. Every row held at every crossing, so no case is kept as a row
of CI.

=========================  =======  ======  =====  =====  =====  ============================
Corner                     Process  Supply  Temp   res    cap    Purpose
=========================  =======  ======  =====  =====  =====  ============================
ss_cold_passives_fast      ss       3.0 V   -20 C  bcs    bcs    fast passives, slow devices
ss_hot_res_low             ss       3.0 V   85 C   bcs    wcs    Rz low against 1/gm(MO1), R6
ff_hot_low_supply          ff       3.0 V   85 C   bcs    bcs    fast and hot at low supply
ff_cold_passives_slow      ff       3.6 V   -20 C  wcs    wcs    slow passives, fast devices
sf                         sf       3.3 V   27 C   typ    typ    N slow, P fast
fs                         fs       3.3 V   27 C   typ    typ    N fast, P slow
=========================  =======  ======  =====  =====  =====  ============================

The runs were made by ``make crossings``, which calls::

   signoff sim crossings/kunra_cross.toml loop stage shifted latch powerup copy follower \
       --corner ss_cold_passives_fast,ss_hot_res_low,ff_hot_low_supply,ff_cold_passives_slow,sf,fs \
       --samples 0 --out build/crossings
   signoff sim crossings/kunra_input_cross.toml inputgm \
       --corner ss_cold_passives_fast,ss_hot_res_low,ff_hot_low_supply,ff_cold_passives_slow,sf,fs \
       --samples 0 --out build/crossings_input

Results
-------

GBW and phase margin are the least of the three common-modes of the loop
bench. The switch current is the largest ``switch_state_ua`` of every bench at
that corner.

=========================  ========  ========  =====  ==========  ========  ========  ========  ========  ========
Corner                     GBW       PM        gm·Rz  Mirror      Input gm  9·f·g     Latch     Start-up  Switch
                                                      pole ratio  ratio     shifted   release
=========================  ========  ========  =====  ==========  ========  ========  ========  ========  ========
ss_cold_passives_fast      16.2 MHz  73.5 deg  3.54   5.64        1.254     3.5e-5    0.003 uA  1.01 us   6.7e-5 uA
ss_hot_res_low             10.8 MHz  76.7 deg  2.93   7.19        1.252     3.8e-5    0.005 uA  1.01 us   4.7e-4 uA
ff_hot_low_supply          13.5 MHz  71.6 deg  3.06   6.34        1.247     3.9e-5    0.005 uA  0.80 us   5.2e-5 uA
ff_cold_passives_slow      14.9 MHz  83.0 deg  4.54   5.45        1.246     4.3e-5    0.003 uA  1.02 us   5.0e-5 uA
sf                         13.9 MHz  77.1 deg  3.67   5.93        1.254     4.1e-5    0.004 uA  1.01 us   4.7e-5 uA
fs                         14.0 MHz  77.8 deg  3.76   5.98        1.234     4.0e-5    0.004 uA  1.00 us   4.6e-5 uA
=========================  ========  ========  =====  ==========  ========  ========  ========  ========  ========

Limits as in the sign-off: GBW at least 8 MHz, phase margin at least 55 deg,
gm·Rz at least 1.1, mirror pole ratio at least 5, input gm ratio at most 1.35,
9·f·g at most 0.1, latch release at most 1 uA, start-up at most 20 us and the
smaller switch current at most 1 uA. The copy bench met its rows everywhere
(N copy error at most 2.25 % at ff_cold_passives_slow, P at most 0.66 %), and
the follower's bandwidth agreed with the loop bench within 1.3 %.

With rppd at its low corner and the slow hot MOS, the nulling resistor is
still 2.9 times 1/gm(MO1), so finding R6 leaves the zero well inside the left
half-plane. With fast passives at ss_cold the P switch reference falls. In the
shifted bench (both references 50 mV inward) the P transition then moves from
2.30 V at tt to 1.92 V, which still leaves 0.79 V to the N transition. The sweeps of cmsweep, dcgain, offset and track
were not run at the crossings.
