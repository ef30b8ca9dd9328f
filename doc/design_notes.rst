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
