Design notes
============

Each entry is a failure met while the circuit was brought up, with its cause
and the change that fixed it. The entries up to Loop bench against the
follower come from the first release, where every run named ``signoff sim``
was on the schematic at the corner given. The later entries name their view.
Scratch runs used the same blocks and models in decks that are not kept.

Zero-current state of the bias
------------------------------

The loop bench gave a loop gain of 0.03 at low frequency at ss_cold and
ff_cold with the input at 0.05 V (``signoff sim ... loop``). The operating point
had the ibias pin at 16 V and every branch off. The sink that makes pbias was
cascoded by ncas, and ncas comes from a PMOS source on pbias, so with all
currents at zero the cascode stayed off and held them there. The pbias sink
MB0 now has no cascode. Its current follows nbias alone, and the zero state no
longer exists.

Phase margin with the planned nulling resistor
----------------------------------------------

With Rz = 1.8 kOhm the phase margin at tt fell to 56 degrees near 0.9 V, where
the N switch hands over and gm peaks (scratch loop sweep, 33 common-modes). The
zero sat near 200 MHz and did nothing for the second pole near 55 MHz. Rz is
now about 4 kOhm, which puts the left half-plane zero near the second pole. The
least margin over the common-mode sweep is 77 degrees at tt and 72 degrees at
ff_cold.

Summing mirror pole
-------------------

The first top mirror (MS at W/L 16/1, cascodes MC at 32/1) had its pole at
36.7 MHz at the bottom rail, 2.4 times the highest GBW at tt (stage bench).
The cascode gates load the mirror node through Rb, and the long devices load
it directly. MS and MC are now 8/0.5 and the bottom cascodes MD 8/1. The pole
is 92.8 MHz at tt, and the ratio is at least 5.28 at every corner, with
ff_cold the lowest.

Offset of the degenerated mirror
--------------------------------

With the small mirror and its 9 kOhm degeneration drawn 1 um wide, the offset
sigma at VDD-0.1 V was 3.07 mV at tt over 40 samples. Scratch runs that kept
mismatch in one group of devices at a time (40 seeds, tt, mirror 16/0.5) split
the sigma at VDD-0.1 V into 1.13 mV from the pairs, 0.91 mV from the
degeneration resistors, 1.26 mV from MS, 0.74 mV from MB and 0.41 mV from the
cascodes and Rb. The resistors are now 2 um by 69 um, the same value with four
times the area. The sigma at VDD-0.1 V is 2.45 mV at ss_cold (offset bench,
40 samples).

Top mirror cascode bias
-----------------------

A fixed pcas cannot hold MS and MC in saturation over the whole 15 to 55 uA
range of the mirror with degeneration present. By hand calculation, avdd-pcas
must exceed 1.78 V at 55 uA and stay below 1.59 V at 15 uA. The cascode gates
are therefore self-biased through Rb (10 kOhm) below the mirror node, and the
bias block makes no pcas.

Bottom sources at the edge of triode
------------------------------------

At VDD-0.05 V the bottom cascodes carry the full 35 uA, and MB2 sat at a Vds of
0.38 V against a vdsat of 0.39 V at tt (scratch operating point). The ncas
diode is now 2/14, which lifts ncas by about 60 mV. MB2 then has about 0.43 V,
and s1 keeps about 0.25 V above the P-side drains at the bottom rail.

Loop bench against the follower
-------------------------------

The first follower comparison took the loop gain back out of the closed loop
as H/(1-H). The follower gain is 1.000006 at 1 kHz because the common-mode
gain adds to it, so the loop gain came out negative. The bench now compares
the follower's closed-loop bandwidth with the one predicted from the loop
bench, T/(1+T). They agree within 0.8 % at tt.

Operating point convergence
---------------------------

At most benches and corners ngspice's direct operating point, gmin stepping
and source stepping failed, and the operating point came from ngspice's
transient fallback. With both switch gates tied off, the same point converged
by gmin stepping, so the switch loop was what stopped Newton. A scratch copy of
the offset deck at ss_cold (three common-modes, nominal models and mismatch
seeds 3 and 7) still fell back to the transient at every point with
``itl1=1000``, with ``gminsteps=100``, with ``gmin=1e-15``, with tighter
``abstol`` and ``vntol``, and with ``method=trap``. With ``rshunt=1e12``, which
puts 1 TOhm from every node to ground (3 pA at 3 V), every point converged
without the fallback, directly at ss_cold and by gmin stepping at tt, ss_hot
and ff_cold, and the offsets moved by less than 1 uV. The option is now part
of ``[spice]`` in signoff/kunra.toml. It is a simulator setting and leaves the
circuit unchanged.

A point found by the fallback could still sit in the latched state, so every
bench that takes a figure from an operating point or a DC sweep also writes
both switch currents at each of its points, read through 0 V sources on the
sense ports of kunra_input. The rows ``switch_state_*`` hold the smaller of the
two at or below 0.1 Ib at every corner and in every mismatch sample. An ac
analysis solves its operating point again, so the benches run ``op`` just
before each ac run. Both use the same algorithm from the same start.

Offset margin at the top rail
-----------------------------

With the input stage extracted, the offset sigma at VDD-0.1 V (ss_cold, 40
samples) is 2.63 mV with signoff's seed, and 2.29 and 3.43 mV with
``--seed 2`` and ``--seed 3``. The schematic gave 2.36, 2.70 and 2.46 mV for
the same three seeds. The row is met, but a second draw of 40 samples can
miss it. Scratch runs that kept mismatch in one group at a time (schematic,
ss_cold, signoff's seed, mm_ok=0 on every other device) split the sigma at
VDD-0.1 V into 1.96 mV from the summing mirror devices MS1 and MS2, 1.12 mV
from the N pair, 0.76 mV from the degeneration resistors, 0.54 mV from MB1 and
MB2 and 0.25 mV from the cascodes and Rb. The rest of the input stage, the
bias and the output stage add less than 0.01 mV each.

MS is 8/0.5 um so that the mirror pole stays above five times the highest
GBW, and the least pole ratio is 5.54 (ff_cold). In scratch copies of the
stage bench at ff_cold, MS at 16/1 um (four times the area, which would halve
its share) brought the ratio to 3.40, and MS at 11.3/0.7 um (twice the area)
to 4.59, both under the row's 5. More degeneration takes headroom from the N
pair at the top rail. No change is made in this release.

Shifter state with dvdd dropped
-------------------------------

The first level shifter was a plain cross-coupled latch, biased only to come
up inactive while avdd ramps. In the modes bench (``signoff sim
signoff/kunra.toml modes_mid --corner tt``, schematic except the extracted
input stage) dvdd was dropped in code 001, and the supply current stayed at
278 uA, the value of 001, against 239 uA in normal mode: the latch kept its
state with both inputs low. Each shifter now has a third branch that pulls its
latch to the inactive side once both inputs are low. Its pull-up is a long
PMOS on pbias, about 20 nA per shifter while dvdd is present. The row
``modes_dvdd_absent_*`` holds the supply current after the drop within 2 % of
normal mode, and the testmux bench checks the shifter output 4 us after dvdd
drops with its line high.

Switch path in a single-pair change
-----------------------------------

The rule of the design review (finding R10) keeps each switch path at or
below 1.1 Ib through every code change. The first mux pulled the forced
switch gate to its rail through a plain 1 um device, and I(MSWP) reached
13.4 uA (1.34 Ib) on entering 001 at VDD/2, tt, for about 0.3 us (modes
bench). The forced switch discharges its tail node, and the node's charge
adds to the tail current. The force pulls now run through a device on ntail
or ptail that passes about a tenth of a tail unit, so the gate and the tail
node move over a few microseconds. That brought the peak to 10.7 uA at
VDD/2.

At VDD-0.05 V a reset from 010 still gave 13.4 uA. Both switch gates went
back to their references at once. The mux then got one pair of transmission
gates for each switch gate, and the hold on the switch that was off lasted
about 2 us longer than the force on the other (a starved delay on ntail into
a cap_cmim, then a long-channel inverter), on the reasoning that the 1:3
mirror fed by the forced switch was still turning off. With a 7 um by 7 um
capacitor the peak was 11.02 uA at VDD-0.05 V, ss_cold, and with 8 um by
8 um 11.03 uA. The waveform showed the mirror off within 0.3 us, and the peak
came when the held gate (gswp at avdd) closed onto vswp. Like the force, the
transmission gate turned MSWP on at once, and tp, which sits near avdd in
010 at the top rail with the P pair's n-well on it, discharged through the
switch. A third attempt made the transmission gates close over about 1 us,
their gates driven through devices on ntail and ptail into small cap_cmim.
That brought the peak at VDD-0.05 V to 10.66 uA (ss_cold) but raised it at
0.05 V and VDD/2 to 11.02 uA (tt), and the decks stopped at ff_cold, so it
was taken out again. The delayed hold is kept. When the other single-pair
code follows at once, the hold does not linger, because the new force starts
slowly by itself, and the change then settles within 5 us (it took 6 us with
the hold lingering). The peak stays at 11.05 uA (1.105 Ib) at VDD-0.05 V,
ss_cold, after a reset from 010, and the row stands on the pending list.

Floating switch gate from 001 to 010
------------------------------------

With the split transmission gates, the testmux bench at tt and the modes
benches at VDD/2 and VDD-0.05 V stopped with "timestep too small" at node
ibias about 2 us after a change from 001 to 010. The P hold then waited for
the N hold to end, so for the 2 us of the N hold gswp was held by nothing:
the N force had released and its transmission gates stayed open for the P
request. A scratch run stopped just before the failure showed gswp drifting
from avss to 1.3 V. The interlock now acts on each gate alone. The P hold
waits only for the N force, which pulls the same gate the other way, and the
P force waits for the N hold, so the two holds may overlap and no switch
gate is left floating.

Simulator tolerances of the test-mode decks
-------------------------------------------

Even so, the modes decks at ff_cold stopped with "timestep too small" at
ibias, the first at VDD/2 just after the update edge of 001, and later the
deck at VDD/2, tt, 2.3 us after leaving 001. Scratch copies of those decks,
cut short after the failure, stopped at the same instant with gmin at
1e-11 S or 1e-10 S, with itl4=100, with maxord=2 and with reltol=1e-3. Each
of abstol=1e-10, vntol=1e-4, trtol=1 and a 20 ns limit on the time step
let one copy through, but abstol and vntol each left another deck stopping
in the full runs, and vntol=1e-4 turned the nanoampere figures of the testmux
bench into solver noise (the shifters' static current read 673 nA to
1345 nA against 93 nA). With ``method=trap`` the decks still stopped at
ff_cold, and the switch peak at ss_cold read 12.5 uA against 10.5 uA with
gear, and trtol=1 made the testmux figures noisy as vntol did. With gmin at
1e-11 S and the 20 ns limit the modes decks still stopped at ff_cold at 0.05 V
and VDD/2, and a 100 MOhm resistor across the bench's 10 uA reference source
(its output resistance) let both through in scratch copies. The modes and
testpin decks now set gmin to 1e-11 S, limit the time step to 20 ns and put
100 MOhm across the reference, which moves the reference current by about
0.2 %. The testmux deck sets gmin to 1e-11 S and has the same resistor. The
other benches keep the defaults and an ideal reference source.

Test mux in the amplifier benches
---------------------------------

With the shifters and the mux inside kunra_core, so that every bench of the
amplifier ran through them, the first sign-off run of the test mode lost
operating points that had converged before: 18 of the 40 offset samples and
2 of the 40 tracking samples at ss_cold, the dc gain bench at ff_cold, and the
common-mode sweep at ff_cold ran out of time. The shifters are latches, and
Newton had one more bistable element to settle. kunra_core is back to the
analog blocks alone, with the switch gates on vswn and vswp, and the benches
of the amplifier use it as before. kunra_testcore adds the shifters and the
mux, and the top kunra and the test-mode benches use it. In normal mode the
mux puts two transmission gates in the switch gate path, which carry no DC
current. The datasheet lists this under Not simulated.
