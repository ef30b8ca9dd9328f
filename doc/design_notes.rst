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

Offset at any draw
------------------

The offset row at VDD-0.1 V passed only with signoff's draw. Over seeds 1 to
200 at ss_cold the first release gave 2.83 mV at VDD-0.1 V, 2.24 mV at VDD/2
and 1.52 mV at 0.1 V (scratch decks of the offset bench, schematics of every
block). The same decks with mismatch kept in one group at a time split the
sigma at VDD-0.1 V into 2.05 mV from MS1 and MS2, 1.40 mV from the N pair,
0.80 mV from the degeneration resistors, 0.67 mV from MB1 and MB2 and 0.26 mV
from the cascodes and Rb. Every other device adds less than 0.01 mV.

A mirror device adds its threshold error times its degenerated gm, divided by
the input stage's gm. For a given mirror pole the degenerated gm scales with
the capacitance on the mirror node, so a larger MS helps only while its gates
are a small part of that node, and the cascode gates, the drain of MC1 and the
wire already carried about two thirds of it. The changes that moved the
figure were the N pair's gm at the top rail, which divides every summing-stage
share, and a larger Cc, which lowers the highest GBW and leaves room for a
slower mirror. Each size tried is below, from the same scratch decks: GBW and
flatness over 40 common-modes from 0.05 V to VDD-0.05 V, the mirror pole at
the bottom rail of the stage bench, offset over seeds 1 to 200 at ss_cold,
gm/Id per device at VDD/2 and tt.

.. list-table::
   :header-rows: 1

   * - Pairs (W/L in um)
     - Summing stage and Cc
     - gm/Id N, P
     - GBW min, ss_hot
     - Flatness ss_hot, ff_cold
     - Pole ratio, ff_cold
     - Offset at VDD-0.1 V
   * - N 12/4, P 24/2
     - first release
     - 9.1, 10.1
     - 11.1 MHz
     - 1.213, 1.214
     - 5.34
     - 2.83 mV
   * - N 12/4, P 24/2.5
     - first release
     - 9.1, 9.2
     - 10.6 MHz
     - 1.159, 1.160
     - 5.86
     - not run
   * - N 12/4, P 24/3
     - first release
     - 9.1, 8.5
     - 10.2 MHz
     - 1.181, 1.180
     - 5.99
     - not run
   * - N 16/4, P 24/2
     - first release
     - 10.2, 10.1
     - 11.7 MHz
     - 1.165, 1.168
     - 5.25
     - 2.49 mV
   * - N 16/4, P 24/2
     - smaller cascodes
     - 10.2, 10.1
     - 11.1 MHz
     - 1.196, 1.196
     - 5.84
     - 2.52 mV
   * - N 16/4, P 24/2
     - MS 12/0.6, Cc 1.1 pF
     - 10.2, 10.1
     - 10.2 MHz
     - 1.193, 1.192
     - 5.20
     - 2.12 mV
   * - N 16/4, P 24/2
     - MS 16/0.6, Cc 1.2 pF
     - 10.2, 10.1
     - 9.3 MHz
     - 1.200, 1.199
     - 5.00
     - 2.01 mV
   * - N 16/4, P 24/2
     - MS 12/0.8, Cc 1.2 pF
     - 10.2, 10.1
     - 9.5 MHz
     - 1.186, 1.194
     - 4.75
     - 1.94 mV
   * - N 16/4, P 24/2
     - MS 16/0.6, Cc 1.2 pF, MB 40 uA
     - 10.2, 10.1
     - 9.2 MHz
     - 1.202, 1.205
     - 5.60
     - 2.15 mV
   * - N 20/5, P 24/2
     - MS 12/0.6, Cc 1.1 pF, MB 40 uA
     - 10.1, 10.1
     - 10.0 MHz
     - 1.198, 1.199
     - 5.77
     - 2.12 mV
   * - N 14/4.67, P 24/2.5
     - MS 16/0.6, Cc 1.1 pF, MB 40 uA
     - 9.1, 9.2
     - 9.0 MHz
     - 1.198, 1.190
     - 5.83
     - 2.33 mV
   * - N 16/4, P 24/2.5
     - MS 16/0.6, Cc 1.1 pF, MB 40 uA
     - 10.2, 9.2
     - 9.5 MHz
     - 1.181, 1.242
     - 5.27
     - 2.15 mV
   * - N 12/4, P 24/2.5
     - MS 16/0.6, Cc 1.05 pF, MB 40 uA
     - 9.1, 9.2
     - 9.4 MHz
     - 1.198, 1.190
     - 5.59
     - 2.44 mV
   * - N 16/4, P 24/2
     - MS 16/0.6, Cc 1.2 pF, MO2 160/1
     - 10.2, 10.1
     - 9.8 MHz
     - 1.189, 1.183
     - 4.91
     - 1.97 mV
   * - N 16/4, P 24/2
     - MS 16/0.6, Cc 1.2 pF, MO2 160/1, MB 38 uA
     - 10.2, 10.1
     - 9.8 MHz
     - 1.186, 1.185
     - 5.19
     - 2.00 mV
   * - N 16/4, P 24/2
     - MS 14/0.6, Cc 1.2 pF, MO2 160/1, MB 38 uA (built)
     - 10.2, 10.1
     - 9.85 MHz
     - 1.184, 1.185
     - 5.38
     - 2.04 mV

Unless the row says otherwise, the summing stage in these rows keeps MS 8/0.5,
RS 2 um by 69 um, MC 8/0.5, MD 8/1, Rb 38 um, MB at 35 uA and Cc 1.0 pF. The
fifth to the thirteenth rows have the smaller cascodes (MC 4/0.5, MD 4/1, Rb
50 um), and from the sixth row on RS is 3 um by 103.5 um, the same 9 kOhm.

Moving the P pair toward strong inversion (24/2.5 and 24/3) lowered the
highest GBW and the flatness, but the P pair carries no offset at VDD-0.1 V,
and the lower GBW in the middle left less room for Cc. Moving the N pair that
way (14/4.67) raised the offset at VDD-0.1 V, because the summing stage's share
is divided by the N pair's gm at the top rail. The N pair went the other way,
to 16/4, where its gm at the top rail meets the P pair's at the bottom rail
(at tt and ss_hot the first release had the P pair about 12 % stronger there),
and both pairs stay near gm/Id 10 in the middle.

Smaller cascodes (MC 4/0.5, MD 4/1) took 9 % of the capacitance off the mirror
node, but their larger overdrive and drain-induced shift left MS1 and MS2 at
different drain voltages, and the systematic offset went from -0.7 mV to
-1.6 mV at tt and to +1.8 mV at VDD-0.1 V, ss_cold (+4.3 mV with MB at 40 uA,
where MS2 entered triode). The first-release cascodes were kept. More
degeneration (11 kOhm) took the top of the summing stage out of saturation at
ss_hot, where the GBW at VDD-0.05 V fell from 11.8 MHz to 10.5 MHz.

The built stage has the N pair at 16/4, MS at 14/0.6, RS at 3 um by 103.5 um
(the same 9 kOhm), MB at 38 uA, which lifts the mirror's least current from 15
to 18 uA and its pole by about 7 %, and Cc at 1.2 pF. MO2 went from 100/1 to
160/1 with its bias device, because with the lower GBW the follower's bandwidth
at VDD-0.15 V, ss_hot, would otherwise fall to about 9 MHz. With the input
stage extracted (``signoff sim signoff/kunra.toml ... --corner
tt,ss_hot,ss_cold,ff_cold``, which also draws the 200 samples at every corner)
the offset sigma at VDD-0.1 V is 1.91 mV at ss_cold, 2.04 mV at tt, 2.11 mV at
ss_hot and 2.01 mV at ff_cold, and at VDD/2 1.66 mV to 1.84 mV. The least
pole ratio is 5.41 (ff_cold), the GBW 9.78 MHz to 17.96 MHz, the flatness 1.18
to 1.19, the least phase margin 76.6 deg and the supply current 248 uA.

``make offset-split`` (scripts/offset_split.py, the offset bench with
mismatch in one group at a time, seeds 1 to 200 at ss_cold, schematics of
every block) splits the sigma of the built stage at VDD-0.1 V into 1.34 mV from
MS1 and MS2, 1.21 mV from the N pair, 0.62 mV from MB1 and MB2, 0.50 mV from
the degeneration resistors and 0.19 mV from the cascodes and Rb, 2.04 mV with
every device drawn. At VDD/2 the mirror gives 1.30 mV of 1.79 mV. The result
is in records/offset_split.txt. The summing mirror and the N pair now carry
about equal shares, so a further step needs both.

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
the hold lingering). After these three attempts the peak stood at 11.05 uA
(1.105 Ib) at VDD-0.05 V, ss_cold, after a reset from 010.

A fourth attempt looked at the first nanoseconds of the change. With the
modes decks running at ff_cold (section Simulator tolerances of the test-mode
decks), the peak at 0.05 V and VDD/2 read 11.12 uA (signoff sim, input stage
extracted): in 010 at 0.05 V the n
switch carries the whole n tail, 10.68 uA at ff_cold, and on a change to 001
or a reset the switch gate fell from avdd within a nanosecond (the hold, or
the transmission gate onto vswn), and MSWN's gate-drain charge pulled the
diode node of the 1:3 mirror down by 38 mV, which lifted the sensed current
by 0.44 uA for about 10 ns. Every pull and transmission gate of the mux now
reaches its switch gate through about 300 kOhm (rhigh), which gives the gate
a time constant of about 30 ns (gswn) and 60 ns (gswp) at tt, above the 10 ns
of the diode node, and the gates carry no dc current. Each reference got a
2 pF reservoir in the mux as well, because a transmission gate closing a
switch gate onto vswn took 0.23 V off it at tt; with the reservoir vswn stays
within 25 mV below and 65 mV above its level (testmux bench, tt, input stage
extracted). With both, and with the wider force pulls of the next section,
the peak over every code change is 10.64 uA, 10.66 uA and 10.36 uA at 0.05 V,
VDD/2 and VDD-0.05 V at tt, at most 10.83 uA at any corner (0.05 V and VDD/2,
ff_cold), and 10.30 uA at VDD-0.05 V, ss_cold, where it had been 11.05 uA
(signoff sim of modes_low, modes_mid and modes_high at the four corners,
input stage extracted). The switch paths are judged from
the point where the first change of the sequence (dvdd arriving) counts as
settled: the modes decks now ramp avdd up from zero, and at VDD/2 both switches
carry current while the amplifier starts. In the CI run of the second-order
decks (``.ci/run``, input stage extracted) that start-up peak at VDD/2 is
12.7 uA to 13.2 uA near 1.6 us, as dvdd rises, and stays above 11 uA until
2.4 us (ff_cold) to 4.4 us (ss_cold); the deck at VDD/2, tt, read 13.1 uA
there with backward Euler as well. At 0.05 V and VDD-0.05 V it stays below
10.2 uA. No row judges this window, so dvdd arriving during the start-up is
not a judged case.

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

Delayed hold: crossing current and static windows
-------------------------------------------------

The testmux bench read 983 nA for the shifters' static current and 248 nA for
the mux with both single-pair lines high, against 200 nA and 10 nA, and these
and solver noise was suspected. It was not. The windows of those figures
started 2 us into a code and the delayed hold ends about 2.3 us after its set
condition, so they caught the hold ending: the first inverter of the delay,
long-channel devices on a ramp of about 1 V/us, drew up to 6.5 uA for about
2 us while the ramp passed between the two thresholds, with a tail of some
10 nA that lasted 3.7 us after the change. Two changes fixed it. XMFB, on the
first inverter's output, takes the ramp to avss once that output starts to
rise, so the crossing current ends at the edge and leaves no tail; and the
static currents are now taken over the last microsecond of each code (the
last 0.8 us with both lines high), once the starved pulls have reached their
rails and the hold has ended. Over the four corners the shifters then read
87 nA to 97 nA, and the mux at most 6.8 nA in any code and at most 1.7 nA
with both lines high (signoff run, input stage extracted). Starving both sides of the first inverter instead left its output slow, and
the next inverter drew up to 53 uA for 0.6 us. Starving only its pull-up cut
the crossing current to 0.1 uA but moved the threshold down, so the delay
grew to 3.1 us, and the modes deck at VDD-0.05 V, tt, which then still
started from full supply, lost its operating point. Both were taken out.

The starved force pulls were widened from 0.4 um to 0.6 um (n) and from
1.2 um to 1.8 um (p), about 0.15 of a tail unit, because at ff_cold the force
on gswp was still 130 mV off avss 4 us into code 001 (testmux bench, scratch
run), against the 50 mV of the gate-level row. The switch peaks above were
taken with the wider pulls.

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

Those settings only moved the stops. With the mux changes of this release the
testmux deck stopped at ff_cold at 20.0 us, 26.5 us, 34.4 us or 66.4 us
depending on the variant, and in some variants at tt or ss_cold; the modes
deck at 0.05 V stopped at ff_cold at 62.4 us, and the modes and testpin decks
lost their operating point at full supply at ff_cold and at VDD-0.05 V, tt.
Each stop was "timestep too small" at ibias, most often as a delayed hold
ended (when leaving 001 or 010) or as a shifter flipped. A small change
anywhere let a copy through or moved the stop: 1 GOhm resistors on the
limiter and copy nodes or on the drain nodes of the pairs, 2 pF, 5 pF or
10 pF on ibias, a 5 ns, 8 ns or 20 ns step limit, maxord=2, another element
order. maxord=1 (backward Euler) let one stopped copy through and the decks
kept it, but the full runs with it still stopped. Of scratch copies of the
ff_cold testmux deck, two of four reference capacitances stopped; with 2 pF
on ntail and ptail none of three did, and with them on ncas one of three, so
the tail reservoirs went into kunra_testmux; the deck still stopped at
ff_cold with them.

The bench's reference was an ideal 10 uA source into ibias, the drain of the
reference cascode. A diode from ibias to avdd, which stands for the source's
compliance and carries about 1e-14 A in the converged solution, let through
all six scratch decks that had stopped (testmux at ff_cold from four design
variants and at ss_cold with a 5 ns step limit, and the modes deck at 0.05 V,
ff_cold). Without gmin, backward Euler and the 1 pF with 100 MOhm, the full
set with the diode stopped three times, at tt (testmux), ff_cold (0.05 V) and
ss_hot (VDD/2), and two of those stops named the diode: Newton iterations were
driving ibias above the supply. With the diode and those settings together,
the testmux, modes and testpin decks ran through at the four corners
(signoff sim and signoff run). The decks also start from zero supplies
ramped up in the first microsecond, and so does the ramp bench, which runs
the whole kunra and lost its operating point at full supply at tt and ss_hot
with this mux. Why an iteration throws ibias that far was not
found; the stops are a property of ngspice with these models on this circuit,
and a later change anywhere may bring one back.

After the offset resize the ramp bench stopped at ff_cold at 0.156 us with
"timestep too small" at ibias, while avdd was still rising through 0.56 V
(``signoff sim``, input stage extracted). A scratch copy with the reference
held at zero until 0.5 us stopped at 0.101 us at the same node, so the
reference current was not the cause; with the clamp diode of the modes decks
on the reference it stopped at the same instant in the diode. With the
reference rising over 2 us instead of 1 us the bench ran through at the four
corners, and the ramp error moved by less than 0.001 mV at tt, ss_hot and
ss_cold. The bench now ramps the reference that way. Like the stops above,
this one sits in the first microsecond of the supply ramp with every device
nearly off, and its cause was not found.

Lingering holds taken out
-------------------------

After the offset resize three of the twelve modes decks stopped with
"timestep too small" in ``signoff run`` (input stage extracted): at 0.05 V,
ff_cold at 62.4 us, and at VDD/2 at ss_cold at 22.7 us and at ff_cold at
10.4 us, each naming ibias or the clamp diode on the reference. A scratch
copy of the deck at 0.05 V, ff_cold, that saved the bias lines and the delay
of the N hold up to 22.74 us showed ibias, ncas and pbias flat to the
millivolt while the delay ramp of the lingering hold passed the threshold of
its first inverter and the feedback device XMFB began to snap it to avss, so
the stops sat at the delayed hold, not on the bias lines that the simulator
named. Scratch copies with the reference ramped over 2 us, with 2 pF on ibias,
with 0.5 pF cap_cmim on ncas and pbias, with a reference source whose current
fades smoothly as ibias nears avdd in place of the clamp diode, and with 2 fF
on every internal net of the mux each still stopped in at least one of the
three decks. With both lingering holds bypassed all three ran through, with the
switch path at most 10.84 uA at ff_cold (0.05 V and VDD/2) and 10.57 uA at
VDD/2, ss_cold.

The linger had been kept since the third attempt of section Switch path in a
single-pair change, but that attempt had already shown that the peak came when
the held gate closed onto its reference, not from the mirror still turning off,
and the 300 kOhm gate resistors and the reservoirs added later hold the peak
without it. The two lingers and their gates are now out of kunra_testmux, and
each hold ends when the force of its code has released.

With the lingers out, ``signoff sim`` of the test-mode decks at the four
corners (input stage extracted) ran the deck at 0.05 V through at every corner
(switch path at most 10.84 uA, ff_cold), but the deck at VDD/2, ss_cold,
stopped at 100.57 us and the deck at VDD-0.05 V, ff_cold, at 100.75 us, both
while dvdd falls away for the dvdd-absent case, and the ramp bench at ff_cold
at 0.175 us. Scratch copies with abstol=1e-11, or with dvdd falling in 0.1 us
or 3 us in place of 1 us, each still stopped in one of the three. With
backward Euler (maxord=1) all three ran through, so the modes decks and the
ramp bench integrate that way again, as the testmux bench already did. The
cost is the cpu time of the next section.

Well capacitance on tp
----------------------

The P pair's own n-well on tp (464.5 um2 and 86.4 um of edge in the drawn GDS)
is in no simulation: the kit's MOS models leave the well out and the
extraction has no junction for it. The kit models the junction of its deep
n-well to the substrate (ddnwpsub in diodes.lib) with 70 aF/um2 and 471 aF/um
at zero bias, which gives 73 fF for this well, and that value was put as a
fixed capacitor from tp to avss in a copy of the kunra_input schematic, once and
outside CI. The zero-bias value is the largest the junction takes, since tp
sits above the substrate. With it, ``signoff sim signoff/kunra.toml ...
--schematic`` (every block from its schematic, backward Euler, the mux without
lingers) gave these switch peaks, beside those of the CI run with the input
stage extracted and no well capacitance:

.. list-table::
   :header-rows: 1

   * - Deck and corner
     - With 73 fF on tp, schematic
     - CI run, input stage extracted
   * - modes_high, ss_cold
     - 10.215 uA
     - 10.176 uA
   * - modes_low, ff_cold
     - 10.780 uA
     - 10.843 uA
   * - modes_mid, ff_cold
     - 10.798 uA
     - 10.842 uA

Every peak stays under the 11 uA of the rows with the well capacitance in. The
two columns differ in the view of the input stage as well, so they bound the
effect of the well rather than isolate it; the peak at VDD-0.05 V, where tp
discharges through the switch, moved by 0.04 uA.

CPU time of the test-mode decks
-------------------------------

CI took about 190 CPU-minutes, three quarters of them in the modes decks,
while a machine with two cores fits 100. The modes deck at VDD/2, tt, took
15.6 CPU-minutes for 36,400 time points (``signoff sim``, input stage
extracted), and about 30,000 of them fell in the half microsecond of each
register load. With backward Euler the simulator took about 200 steps over
each tm_clk edge. Scratch copies of the first 22 us of that deck took 220 s
with backward Euler, 158 s and 77 s with backward Euler and trtol=14 or
reltol=1e-3, 65 s with gear of the second order and 40 s with gear and
reltol=1e-3. The last one
missed the change back to normal mode, whose supply current still read the
value of 001 1.5 us after the update edge. reltol=1e-3 alone stopped the deck
at 0.05 V, ff_cold, at 50.05 us ("trouble with node tm_rst_n").

The modes and testpin decks now integrate with gear of the second order and
keep the 20 ns step limit. All twelve modes decks and the four testpin decks
ran through (``signoff sim`` at the four corners, input stage extracted), each
modes deck in about 4 CPU-minutes with 11,900 time points.
The worst switch peaks read 10.83 uA at 0.05 V and VDD/2 (ff_cold) and
10.39 uA at VDD-0.05 V (ss_hot), against 10.83 uA and 10.38 uA with backward
Euler, and the deck at VDD/2, tt, read 10.658 uA with either method. A longer
step limit would take out most of the 5,500 time points that the limit sets
between changes. With 100 ns, four of the sixteen decks stopped within the
first 0.2 us (0.05 V at tt and ss_hot, VDD/2 at ff_cold, testpin at tt) and
one at 70.35 us (0.05 V, ff_cold). With 50 ns the three modes decks at ff_cold
stopped within the first 0.2 us, and with the start-up held to 20 ns steps by
extra breakpoints the deck at VDD/2, ff_cold, stopped at 22.77 us, where the
lingering N hold ends.

Every code change of the modes decks settles to 0.1 % (supply, switch and
pair currents, output) within 4.5 us at the four corners, so a shorter time
between changes was tried. With 7 us the decks stopped twice (VDD/2 at
ff_cold, VDD-0.05 V at tt) and with 8 us four times, each with "trouble with
dclamp" as a hold ended or at a tm_clk edge. The changes stay 10 us apart.

The testmux deck keeps backward Euler, because with gear of the second order
it stopped at ff_cold at 20.0 us, at the first code change. Its step limit
went from 10 ns to 40 ns, which took its time points at tt from 20,000 to
15,000. Its row figures at tt moved by at most 1 %, apart from the static
current of the mux (3.63 nA to 3.73 nA, against 10 nA). The ramp bench got a
200 ns step limit in place of the 50 ns that its print step set, which more
than halved its time with the ramp error moved by less than 0.01 mV. A 100 ns limit on the
powerup bench stopped it at ff_cold at 1.78 us, and it keeps 20 ns.

With the second-order decks alone, ``signoff run signoff/kunra.toml`` took
98 CPU-minutes (13.4 minutes on eight cores), of which 45 in the modes decks,
14 in testmux, 8.5 in cmsweep, 5.5 in powerup and 4.5 in dcgain. The two
later step limits take off about 4 more. ``.ci/run`` on a clean clone with
all of these changes took 83.8 CPU-minutes (11.7 minutes on eight cores),
pytest and both sign-off configurations included, and a second run on a
clean clone that differed only in documents took 115.8 CPU-minutes (about
17 minutes). The decks and their time points were the same (11,934 points
in the modes deck at VDD/2, tt), and each simulation simply ran slower, so
the CPU time of the same work varies by about a third on this machine, and
the 100 CPU-minute budget is not met with any margin. Two more trials failed: a 30 ns step
limit on the modes decks stopped four of them (at 0.05 V, ff_cold; at
VDD-0.05 V, tt, ss_cold and ff_cold), and gear of the second order with the
40 ns limit on the testmux deck, which would have cut its time by about two
thirds, stopped at ff_cold at 66.4 us. The stops above come from the same
source as those of the previous section, and each longer step or shorter deck
that would save more time waits for that to be found.

With the modes decks and the ramp bench back on backward Euler (section
Lingering holds taken out) and the offset drawn over 200 samples, ``.ci/run``
on a clean clone printed 294.0 CPU-minutes (about 52 minutes on eight cores),
with every row met. The budget of 100 CPU-minutes is missed by about three
times, and most of the rise is the modes decks on backward Euler; the 200
offset samples, the stage bench's two added loop points and the five-level
follower bench add about 7 CPU-minutes between them.

The next release added the reset-high change to every modes deck (10 us more
of each), the testpin deck on backward Euler, the model bench's run of the
step bench, and the logic's bias lines and restorers in every deck that holds
the mux. ``.ci/run`` on a clean clone in a fresh virtual environment printed
319.4 CPU-minutes with the shifted bench on kunra_testcore (it lost its
operating point at tt), and 350.6 CPU-minutes (about 54 minutes on eight cores)
once that bench was back on the blocks. The modes decks on gear of the second
order would take about a third of their time (modes_low at ff_cold ran
through in a scratch copy), but two of the three still stop as dvdd falls or
rises (signoff/pending, row test_mode_integration).

Operating point of the shipped netlist
--------------------------------------

With every bench of the amplifier on kunra_testcore in normal mode (dvdd at
1.2 V and the mode lines at the register's reset levels), the switch gates
reach vswn and vswp through the two transmission gates and the 300 kOhm of
the mux, and the shifters and the mux are in every run. The first runs of
this kind lost operating points that had converged on the analog
blocks alone: the copy bench at tt, the dc gain bench and the common-mode
sweep at ff_cold, and 5 to 7 of the 40 tracking samples at ss_cold, with
dynamic and true gmin stepping, source stepping and ngspice's transient
fallback all failing, the last with "timestep too small" at ibias. Scratch
copies of the failing decks (``ngspice -b`` in scratch folders, tt copy
bench, ff_cold dc gain bench at 0.1 V, tracking sample 4 at ss_cold) found
three separate causes.

Floating stack nodes. The mux and the shifters alone, with their reference
lines from ideal sources, failed dynamic gmin stepping at ff_cold and
converged at 27 C. In normal mode twelve nodes inside the series stacks of the
NAND and NOR gates sit between two devices that are both off, and at -20 C
nothing but their leakage, about 1e-15 A, and the 1 TOhm of rshunt holds
them. With 10 GOhm from each of those nodes to avss the same deck converged
at once. Each stack node now has a small restorer to the far rail, gated by
the input of the device below it, so it is off whenever that device conducts
and draws no current in any state. With the restorers the mux and shifters
alone converge by dynamic gmin at ff_cold.

Logic on the bias lines. The shifters' rest pull-ups hung on pbias, and the
mux's starved forces on ntail and ptail, the tail lines of the input stage.
With the shifters fed from a copy of pbias through an ideal buffer, the dc
gain bench at ff_cold and 0.1 V converged by dynamic gmin, and with every
other line of the mux buffered instead it did not. kunra_bias now has three
branches of one unit each for the logic (pidle, nstarve and pstarve), each
diode at the current density of the line it replaces, so the pull-ups and
forces keep their currents. The tail reservoirs of the mux, which were there
to keep the forces' charge off ntail and ptail, went with them. The branches
add about 3 uA of supply current.

Switch gate path. The tracking sample still failed. It converged with the
transmission gates of the switch gate path replaced by a short, or with the
300 kOhm replaced by an ideal resistor, but not with the gates in place and
the resistor shorted, nor with every line of the mux buffered, nor with the
switch gate nodes or the gate controls given a nodeset, nor with ``itl1=400``
and 40 gmin and source steps. No one element decided it. As in the earlier
analysis of the switch loop (section Operating point convergence) the
regenerative switch loop is what Newton finds hard. During gmin stepping the
switch gate now hangs on its reference through the gates and 300 kOhm, so the
large early gmin pulls it far from vswn, where kunra_core held it on vswn, and
any change of that path moves which draws fail.

ngspice's transient fallback starts every source at its full value from a
zero state and stopped at "timestep too small" at ibias. With
``optran 1 1 1 10n 20u 10u``, which ramps the supplies over 10 us, it finished
on some points that had failed, but stopped on others, also with backward
Euler, with a clamp diode on the reference, and with a reference whose
current falls smoothly to zero as ibias nears avdd. Worse, where it finished
it could land in a dead state: the loop bench at ss_cold and the stage bench
at tt read a loop gain of 0.09 at 1 kHz, and the copy bench at ss_cold a tail
unit at zero, which is the zero-current state of the bias (section Zero-current
state of the bias) reached by a power-up of every source at once. A check
(``signoff sim`` of loop, latch, step, copy, shifted, stage, follower and
method at the four corners, with ``optran``) lost or spoiled points in six of
those eight benches.

The benches of the amplifier therefore stay on kunra_core, the analog blocks
with the switch gates on vswn and vswp, with the logic bias branches and the
restorers in place. The latch bench (release from a forced latched start)
runs on the shipped path, because it converged at the four corners without
the fallback. The shifted bench did too in that check, but in the next
``.ci/run`` on a clean clone it lost its operating point at tt, so it went
back to the blocks wired as kunra_core with the references shifted. The rest
of the shipped path stays open in signoff/pending.

A pin keeper on ibias (three long diode-connected NMOS to avss, about 50 pA at
1 V) let the tt copy bench converge in one scratch run but left the others as
they were, and it was taken out again.

Reservoirs taken out
--------------------

The mux had 2 pF of cap_cmim on each of vswn, vswp, ntail and ptail, about
5200 um2 in all. Those on ntail and ptail went with the starved forces' move
to bias lines of their own (section Operating point of the shipped netlist).
Those on vswn and vswp dated from before the 300 kOhm ahead of each switch
gate, when a gate that returned from its rail took 0.23 V off vswn. With the
resistor the returning charge reaches the reference over tens of
nanoseconds. The modes decks at 0.05 V and VDD/2 were run at ff_cold, the
corner of the largest switch peaks, with 2 pF, 1 pF, 0.5 pF and no
reservoir on vswn and vswp (``signoff sim`` in scratch copies of the
project, input stage extracted, backward Euler), and the testmux deck with
none at the four corners:

=========================  ================  ================  ==================
Reservoir on vswn, vswp    Peak, 0.05 V      Peak, VDD/2       Every other row
=========================  ================  ================  ==================
2 pF                       10.840 uA         10.840 uA         met
1 pF                       10.840 uA         10.840 uA         met
0.5 pF                     10.841 uA         10.840 uA         met
none                       10.837 uA         10.840 uA         met
=========================  ================  ================  ==================

Without the reservoirs every testmux row held at the four corners, with the
switch gates within 0.028 mV of their targets at the end of every code. No
row needs them, so they were taken out.

Model phase margin and slew
---------------------------

With s1 and out as its only poles, the model's phase margin at tt was 90.3
degrees at each of the three common-modes against 82.0, 81.2 and 83.2 degrees
for the transistors, and its GBW was up to 3.2 % high (model bench, tt, input
stage extracted). Scratch runs at tt on the same blocks, with the drains of
kunra_input joined to kunra_summing through 0 V sources and with test
currents driven into the summing stage's inputs, placed the missing phase in
the first stage. Its transadmittance into s1 lagged by 9.9, 11.1 and 8.2
degrees at 14 MHz at 0.05 V, VDD/2 and VDD-0.05 V. At 14 MHz the drain
currents of the working pairs already lagged their input by 3 to 8 degrees,
most for the N pair at VDD/2. The direct path through the cascode and fold
nodes added 2 to 3 degrees, and the mirror path 6 to 9 degrees more on the
half of the signal that it carries. The model now has a first-stage pole and
the mirror's pole on half of its current (Behavioural model, section
First-stage poles), and the model bench puts its phase margin within 1.6
degrees of the transistors' at tt.

The model's current limit was the mean of the two saturated s1 currents of a
static sweep at ±1.2 V of input difference, 19.5 uA in the middle region at
tt. On the follower it slewed at 16.1 V/us rising and 17.2 V/us falling
(model_step record at tt), against 18.0 and 14.4 V/us for the transistors
(step bench), so the asymmetry was reversed. A scratch transistor follower
with the block terminal currents sensed showed why. On the rising edge the
s1 current was about 35 uA for the first 40 ns, while the P pair still
carried the four tails of the bottom region and the N tail node settled,
then 15 to 17 uA in the middle region, where the P pair lost 2.5 to 4.6 uA of
its tail to the P tail node rising with the output, and up to 35 uA again
once the N pair took four tails past the upper transition. On the falling
edge the current was 17.2 uA through most of the edge, the N pair giving 8 to
10 uA through the mirror while its tail node fell with the output and the P
pair 7.7 to 8.5 uA, after a burst of about 60 uA in the first 10 ns while the
P tail node discharged. MO1 sank about 155 uA on the falling edge with s1
within 0.1 V of rest, and MO2 carried 82 to 90 uA on the rising edge, so the
output stage set neither rate. The model now takes one limit for each edge
from the transistor step bench (Behavioural model, section Slew).

Test mux on the references
--------------------------

The mux of the earlier releases reached each switch gate through two
transmission gates and about 300 kOhm, and pulled the isolated gate. That
path decided whether ngspice found the operating point of the shipped netlist
(section Operating point of the shipped netlist), and it made kunra_core, on
which the amplifier rows run, differ from the product by a series path in the
switch gates. The mux now acts on vswn and vswp themselves, which stay wired
to their switch gates in every mode (Test mode, section Test mux). Each
reference is fed by a current source on one side and capped by its
eleven-unit replica on the other, so a pull never carries more than about
1.1 Ib. Each mux below was run with ``signoff sim`` in the testmux deck, which
includes every block from its schematic, and in the three modes decks (input
stage extracted, the other blocks on their schematics); the switch peak is the largest current of either switch path over
every change of the modes sequence, against at most 11 uA.

A. Holds as plain switches (hold_n 2/4 NMOS from vswn to avss, hold_p 4/2
PMOS from avdd to vswp) switched in about a nanosecond, each released through
a starved pull of about 60 nA, forces of one tail unit on vswp and two on
vswn, and the request devices of each force at the rail side of its stack.
The testmux deck at tt held vswn at 67 mV in 001 and vswp 59 mV below avdd in
010, against at most 50 mV (row testmux_gate_levels); the holds became 3/2 and
6/1, and the levels 21.7 mV and 19.7 mV at tt, at most 31.7 mV at the four
corners.

B. Mux A with the stronger holds. In the modes decks at ff_cold the switch
peak read 12.62 uA at 0.05 V (010 to 001, 10 ns after the change), 12.65 uA
with 1 pF and 100 MOhm on ibias, and 11.45 uA at VDD-0.05 V (001 to 010, 10 ns
after). Both peaks came within 10 ns of a hold switched in a nanosecond, which
moved its reference by up to 3 V at once, from the forced level to the rail;
by their timing they are the gate-drain charge of MSWN or MSWP kicking the
diode node of the 1:3 mirror, as in section Switch path in a single-pair
change, though no node was probed. Leaving 010 at 0.05 V also read 10.95 uA
at the instant the force ended. By a reading of the netlist, with the request
device at the rail side its restorer pulled the stack node below the unit to
avss while vswn was still forced high, so the unit could conduct backwards out
of vswn; with the request device moved beside the unit (mux C) that instant
read 10.53 uA at tt and 10.71 uA at ff_cold.

C. Each hold gate driven both ways through starved devices of about 60 nA,
so the hold's current grows and fades over a few hundred nanoseconds, and the
request device of each force beside its unit, so a force ends at the device
next to the reference. The switch peaks were 10.53, 10.38, 10.41 and 10.71 uA
at 0.05 V (tt, ss_hot, ss_cold, ff_cold), 10.53, 10.39, 10.41 and 10.71 uA at
VDD/2 and 10.14, 10.13, 10.16 and 10.14 uA at VDD-0.05 V, and every other
modes row held but one: at VDD/2, ff_cold, the supply current 5 us after 010
to 001 was 6.07 % off its settled value (at most 2 %). The testmux deck at
ff_cold showed why: hp_b rose on 60 nA through the 2.5 V over which the hold
still carries far more than Ib, so vswp began to move 3.2 us after the change,
the n force started at 3.9 us and vswp reached its forced level at 6.4 us.

D. Mux C with a diode-connected device of 1/100 of the hold beside each
starved release, switched in with it. The diode takes the hold gate quickly
through that range and fades as the hold nears Ib, where the starved device
takes over. At ff_cold 010 to 001 then settled 3.5 us after the change. The
forces waited for detectors that count a hold as off (hn below about 0.8 V,
hp_b within about 0.9 V of avdd), so on entry a force started while its hold
was still at its own threshold, and the hold-then-force order read -20 ns and
-79 ns at tt and -96 ns and -167 ns at ff_cold.

E. Mux D with a second pair of detectors at about half avdd (n_on, p_on_b),
which the forces wait for on entry, while the opposite force still waits for
the low detector of the hold it meets (n_held, p_free). This is the mux that
ships. Every testmux row held at the four corners (order at least 0.12 ns,
interlock at least 23.4 ns, gate levels at most 31.7 mV, mux supply current
at most 1.22 nA, pull leakage at most 0.029 nA). The modes and testpin rows
and the full run are given under Test-mode decks on gear and in the datasheet.

The levels reached: vswp is forced to 0.32 V to 0.45 V in 001 and vswn to
0.28 V to 0.37 V below avdd in 010 (testmux deck, schematic, four corners), short of the
rail as planned, with the starved pair's current at most 0.002 uA in every
window.

Shifter NOR restorer
--------------------

The restorer of the stack node in each shifter NOR was gated by the input of
the PMOS on the output side (b), so while a was low and b high, which the
latch allows only during a switch, it drew current from avdd through the
rail-side PMOS. It is now gated by a, the input of the rail-side PMOS, like
every restorer of the mux. The shifters' static current read 84.7 nA at tt
and at most 88.4 nA at the four corners in the testmux deck, against at most
200 nA.

Test-mode decks on gear
-----------------------

The modes, testpin and testmux decks ran with backward Euler, gmin at
1e-11 S, a 20 ns step limit and 1 pF with 100 MOhm on ibias (section
Simulator tolerances of the test-mode decks). Each was tried again with the
mux of this release on gear of the second order, the configuration's method,
without those settings, and a setting came back only where a recorded run
stopped without it. Every run below is ``signoff sim`` (input stage extracted)
of the deck named, or a scratch copy of its run folder under ``ngspice -b``
where the table says so; each stop was "timestep too small" naming ibias or the
clamp diode on it.

=====================================================  ==============================================
Deck, corner and settings (mux of the run)             Result
=====================================================  ==============================================
testmux, tt: no gmin, no 1 pF/100 MOhm (A)             stopped at 132.7 us, as dvdd fell
testmux, tt and ff_cold: gmin (A)                      ran through
testmux, tt and ff_cold: 1 pF/100 MOhm, no gmin (A)    ran through at tt, stopped at 132.8 us at
                                                       ff_cold
testmux, tt and ff_cold: no gmin, no clamp (A)         ran through at tt, stopped at 108.9 us at
                                                       ff_cold
modes, ff_cold: no gmin, no 1 pF/100 MOhm (B)          0.05 V stopped at 24.9 us, VDD-0.05 V at
                                                       35.7 us
modes, ff_cold: gmin (B)                               0.05 V and VDD-0.05 V ran through, VDD/2
                                                       stopped at 62.7 us
modes, ff_cold: gmin, 1 pF/100 MOhm (B)                0.05 V ran through, VDD/2 and VDD-0.05 V
                                                       stopped at 132.3 us (dvdd rising with
                                                       tm_rst_n high)
testmux, tt and ff_cold: gmin (C)                      stopped at 103.3 us and 109.0 us
testmux, tt and ff_cold: gmin, 1 pF/100 MOhm (C)       stopped at 20.4 us and 111.6 us
testmux, tt and ff_cold: gmin, 1 pF (C)                ran through at tt, stopped at 28.9 us at
                                                       ff_cold
testmux, tt and ff_cold: gmin, trtol=1 (C)             ran through
modes, tt and ff_cold: gmin (C)                        at tt 0.05 V and VDD-0.05 V ran through,
                                                       VDD/2 stopped at 73.3 us; at ff_cold
                                                       stopped at 73.4, 122.8 and 2.3 us
modes, tt and ff_cold: gmin, trtol=1 (C)               ran through, 22,500 to 23,200 points
modes, ff_cold: gmin, trtol=3 (C)                      VDD/2 stopped at 12.7 us
modes, ff_cold: gmin, trtol=1, 100 ns step (C)         ran through, 24,200 to 24,600 points
                                                       against 28,500 to 28,700 with 20 ns
modes, ff_cold: gmin, trtol 1, reltol 1e-3, 100ns (C)  VDD/2 stopped at 2.3 us
modes, ff_cold: gmin, trtol=3, 100 ns (C)              VDD/2 stopped at 0.12 us
modes VDD/2, ff_cold, scratch copies (C), 100 ns:      stopped at 12.7 us (trtol 7, 1 pF), 23.4 us
                                                       (1 pF, no gmin) and 53.4 us (trtol 3, 1 pF)
                                                       with gmin unless said, and at 12.7 us with
                                                       a 1 nA floor on the reference
modes VDD/2, ff_cold, copies (E), gmin, 100 ns         stopped at 0.16 us (trapezoidal) and
                                                       13.9 us (trtol 1, chgtol 1e-13); trtol 1
                                                       ran through (25,300 points), and so did
                                                       trtol 1 with KLU, in the same time
modes, four corners: gmin, trtol=1, 100 ns (E)         ran through (signoff run), 23,200 to 25,300
                                                       points, every row met
modes, four corners: gmin, trtol=2, 100 ns (E)         VDD-0.05 V stopped at tt at 24.9 us
modes, testmux, testpin, four corners: trtol=1 (E)     ran through without gmin (100 ns, 200 ns
                                                       for testmux), with the same switch peaks
                                                       and the clamp at 0.003 nA to 0.021 nA
=====================================================  ==============================================

Scratch copies of the VDD/2 deck at ff_cold cut at 40 us (mux E, gmin,
trtol 7) stopped at 13.8 us; removing the hold's diode, driving the holds in a
nanosecond, or putting 200 fF on nstarve and pstarve each let that copy
through, while 1 pF there, ordinary detectors or a stronger latch sink did
not, and the same deck run with ``.tran`` in place of the control section ran
through. No single element decides it: as with the earlier mux, the stops sit
where a slow ramp meets a high-gain node, and a small change anywhere moves
them. The decks now run gear with trtol=1, the only setting that every run took
through, and nothing else of the earlier settings: gmin stays at its default
and the 1 pF with 100 MOhm on ibias is gone from every deck. The clamp stays,
with its rows. The step limit is 100 ns in the modes and testpin decks and
200 ns in the testmux deck.

CPU time of CI
--------------

A clean clone took 185.7 CPU-minutes in ``.ci/run`` with the earlier mux, and
350.6 in another run of nearly the same work, against at most 100 for a
machine with two cores. With this mux, gear of the second order on every
test-mode deck and the step limits above, ``signoff run signoff/kunra.toml``
on this machine (eight cores, eight benches at a time, the modes decks among
the last) took 112.3 CPU-minutes, with the model bench stopped early by a
missing Python package. Its modes decks took 73.8 of them, 335 s to 392 s
each for 23,200 to 25,300 time points, the testmux decks 6.3 and the testpin
decks 4.7.

Each time point of a modes deck evaluates about 650 devices, of which 336 are
in the register and 114 transistors in the mux (150 in the earlier mux). About half
of the points fall in the half microsecond of each register load (70 to 150
points on each tm_clk edge, 250 on the update edge), a quarter in the first
microseconds of each change as the mux's ramps cross its detectors, and the
rest in the start-up, the dvdd events and between changes. trtol=1 costs
about a quarter more points than trtol=2 (18,700 to 20,400 points in the
decks at 0.05 V and VDD/2), which stopped the deck at VDD-0.05 V, tt, at
24.9 us.

The CPU time of one ngspice run depends on how many others share the
machine: the first 40 us of the VDD/2 modes deck at ff_cold took 160 s beside
three other runs and 94 s beside one (scratch copies under ``ngspice -b``).
A machine with two cores runs two benches at a time, so ``make test`` now
runs ``signoff run`` with ``-j 2`` (JOBS in the Makefile), and the budget is
measured that way on this machine with nothing else running.

``.ci/run`` on a clean clone of this release, in a fresh virtual environment
with an empty HOME and nothing else on the machine, passed and printed 104.8
CPU-minutes (53.7 minutes). The twelve modes decks took 63.4 of them (260 s to
372 s each, ngspice's own analysis time), the testmux decks 4.5 and the testpin
decks 3.4, and the amplifier benches, the model, the logic, the flow, pytest,
the layout and the input-stage configuration the other 33.5. The budget is
missed by 4.8 CPU-minutes, and signoff/pending keeps it open. The modes decks
carry the trtol=1 that every one of them needs to run through: with trtol=2
they had about a quarter fewer points, and one of them stopped.

A second ``.ci/run`` on a clean clone, under the same conditions, after a
change to the documents alone, passed and printed 127.8 CPU-minutes (64.1
minutes). The modes decks took 69.5 of them (287 s to 389 s each) and the rest
58.3, so two runs of the same circuits differ by more than a fifth, and the
budget is missed in both.
