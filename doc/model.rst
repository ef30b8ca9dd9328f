Behavioural model
=================

model/kunra.va describes the amplifier in Verilog-A as two stages with Miller
compensation. The input stage is a transconductor whose gm, offset and input
capacitance follow the three regions of the constant-gm input. Its current
reaches the first-stage node s1 through one pole, which stands for the lag of
the pairs and of the cascode nodes, and half of it passes a second pole, the
summing mirror. The current is limited by one value for a rising output and
another for a falling one. The output stage is the common source MO1 against
the constant current of MO2, with Cc and Rz between s1 and out. Beyond the two
first-stage poles the model has the poles of s1 and out, the nulling zero of
Rz and Cc, and a smooth limit of the output near each rail. It is continuous
in time and uses no cross, timer, transition, idtmod or absdelay.

Every parameter is taken, at the corner in use, from simulations of the blocks
at transistor level, so the model is only as good as the corner it was taken
at. It is compiled by OpenVAF (``make model`` writes build/model/kunra.osdi).
In ngspice the compiled file is loaded by an ``osdi`` line in the .spiceinit
of the run folder, or by ``pre_osdi`` in the .control section, and the
amplifier is an instance whose name starts with N, with a .model card of
module ``kunra_model``::

   Namplifier inp inn out avdd avss kunra_corner
   .model kunra_corner kunra_model gm_low=109.2u ...

Ports
-----

======  ==========================================================
Port    Function
======  ==========================================================
inp     non-inverting input
inn     inverting input
out     output
avdd    supply, sets the upper rail of the output
avss    ground and reference of every internal node
======  ==========================================================

The model has no ibias, dvdd or test port. Test mode is not modelled.

Equations
---------

Voltages are taken against avss. The regions are blended by two logistic
shares. The N switch follows the higher input (through tn) and the P switch
the lower input (through tp), so each share is taken at its own input, with
half the input difference rounded off by 1 mV so that it stays smooth::

   vcm = (v(inp) + v(inn)) / 2
   d = sqrt((v(inp) - v(inn))^2 / 4 + (1 mV)^2)
   s_low = 1 / (1 + exp(-(vcm + d - center_low) / width_low))
   s_high = 1 / (1 + exp(-(vcm - d - center_high) / width_high))

Each quantity X of the input stage (gm, offset, cin, pole, mirror) has one
value per region, and gm has a bump at each transition::

   X = X_low + (X_mid - X_low) s_low + (X_high - X_mid) s_high
   gm1 = gm + 4 bump_low s_low (1 - s_low) + 4 bump_high s_high (1 - s_high)

The first stage pulls s1 down for a positive input, which drives the output
up, so slew_rise limits it for a positive input and slew_fall for a negative
one. Both branches have the slope gm1 and no curvature at zero, so the
current stays smooth through the change of limit. The current then passes the
first-stage pole, and half of it the mirror pole as well, and s1 rests at
0 V::

   vid = v(inp) - v(inn) + offset
   i1 = slew_rise tanh(gm1 vid / slew_rise)   for vid > 0
   i1 = slew_fall tanh(gm1 vid / slew_fall)   otherwise
   i_lag + di_lag/dt / (2 pi pole) = i1
   i_mirror + di_mirror/dt / (2 pi mirror) = i_lag
   i(s1 -> avss) = (i_lag + i_mirror) / 2 + v(s1) / r1 + c1 dv(s1)/dt
   i(inp -> avss) = d(cin v(inp))/dt, and the same at inn

The two filtered currents live on internal nodes as voltages across 10 kOhm,
so that the simulator's voltage tolerances apply to them. Rz and Cc are in
series from s1 to out, and cf (mostly the gate-drain capacitance of MO1) is
directly between them. MO1 follows the EKV interpolation about its quiescent
current iq, with F(x) = ln(1 + exp(x)), so that it passes smoothly from strong
to weak inversion as s1 falls::

   u = inversion + gm2 v(s1) F(inversion) (1 + exp(-inversion)) / (2 iq)
   i_sink = iq (F(u) / F(inversion))^2 tanh(v(out) / knee_low)
   i_source = iq tanh((v(avdd) - v(out)) / knee_high)
   i(out -> avss) = i_sink - i_source + (v(out) - v(avdd) / 2) / r2 + c2 dv(out)/dt

The small-signal gain of MO1 at rest is exactly gm2 for any inversion level.

Parameters
----------

The model bench (``python3 -m kunra.model compare``) takes the parameters
from four decks in model/ and from the step bench, each run with the corner's
header and cell netlist. kunra_input is simulated from its extracted layout,
so the decks name no device inside it and read every current at a block
terminal.

- operating.sp sweeps s1 with out held at VDD/2 and gives the s1 level (vs1)
  at which the output stage balances, and MO1's current against s1.
- output.sp holds s1 at vs1 and out at VDD/2 and gives the two-port
  admittances of kunra_output, the supply currents of MO1 and MO2, and their
  currents with out swept from rail to rail.
- passives.sp simulates the rppd and cap_cmim instances of kunra_output alone,
  copied from the netlist, at the levels that they see in the loop.
- input.sp holds s1 at vs1 and drives kunra_input (biased by kunra_bias and
  loaded by kunra_summing) with inn driven directly and inp through 1 kOhm. At
  each common-mode it also takes the transadmittance from the input difference
  to the s1 current, and the s1 current from test currents driven into the
  summing stage's input terminals: into dn1 and dp1, whose signal passes the
  mirror, and into dn2 and dp2, whose signal does not.
- benches/step.sp is the transistor step bench, run as it stands, and gives
  the slew rates of the follower's full-scale rising and falling edges.

Conductances are read at 1 kHz and capacitances at 1 MHz. Poles are fitted to
the phase from 1 MHz to 30 MHz, the band about the unity-gain frequencies, and
a fit that misses the phase by more than 1 degree stops the bench. The three
common-modes are 0.05 V, VDD/2 and VDD-0.05 V, as in the loop bench.

=============  =====  =================================================================
Parameter      Unit   Taken from
=============  =====  =================================================================
gm_low         uS     fit to gm over 0.05 V to VDD-0.05 V (10 mV steps)
gm_mid         uS     same fit
gm_high        uS     same fit
offset_low     mV     input difference at zero s1 current, sign reversed, 0.05 V
offset_mid     mV     same, VDD/2
offset_high    mV     same, VDD-0.05 V
cin_low        fF     capacitance into inn, 0.05 V
cin_mid        fF     same, VDD/2
cin_high       fF     same, VDD-0.05 V
pole_low       MHz    pole fitted to the transadmittance into s1 less the mirror, 0.05 V
pole_mid       MHz    same, VDD/2
pole_high      MHz    same, VDD-0.05 V
mirror_low     MHz    pole fitted to the s1 current from dn1 and dp1 over that from dn2
                      and dp2, 0.05 V
mirror_mid     MHz    same, VDD/2
mirror_high    MHz    same, VDD-0.05 V
slew_rise      uA     cc + cf times the transistor follower's rising slew rate
slew_fall      uA     cc + cf times the transistor follower's falling slew rate
center_low     V      gm fit
center_high    V      gm fit
width_low      mV     gm fit
width_high     mV     gm fit
bump_low       uS     gm fit
bump_high      uS     gm fit
r1             MOhm   resistance into s1 from the first stage, VDD/2
c1             fF     capacitance of s1 from the first stage plus MO1's gate
cc             fF     cap_cmim of kunra_output alone
rz             kOhm   rppd of kunra_output alone
cf             fF     s1 to out capacitance of kunra_output less cc
gm2            uS     transconductance of kunra_output
iq             uA     MO2 current at rest
r2             kOhm   output resistance of kunra_output
c2             fF     out capacitance of kunra_output less the s1 to out part
knee_low       mV     out level where MO1 keeps tanh(1) of its VDD/2 current
knee_high      mV     distance from avdd where MO2 keeps tanh(1) of its current
inversion             fit to MO1's current from 2 % to 3 times iq
=============  =====  =================================================================

The gm fit has nine parameters, and the bench prints its worst miss against
the transistor sweep as gm_fit_error_pct. The offset is the systematic one of
the nominal models, with no mismatch. r1 only sets the DC gain, which the
bench does not compare, and is taken at VDD/2 alone. The 2 pF load is part of
the bench, not of the model.

First-stage poles
-----------------

A model whose only poles are s1 and out has a phase margin near 90 degrees,
several degrees above the transistors', and its GBW is a few percent high. The
difference is in the first stage. Its transadmittance into s1 lags, at the
unity-gain frequency, by about as much as the margins differ. Three parts of
the circuit take that phase:

- The summing mirror. The left drains of both pairs (dn1, dp1) reach s1
  through the mirror's diode node, the right drains (dn2, dp2) directly, so
  half of the differential signal passes the mirror pole, which moves with
  the mirror's current and headroom over the common-mode range.
- The pairs themselves. Their long channels (the N pair is 16/4) make the drain
  current lag the gate voltage, most at VDD/2, where each device carries the
  least current.
- The cascode and fold nodes of the direct path, whose poles lie well above
  the mirror's.

The model gives the mirror a pole of its own on half the current, measured
from kunra_summing as the ratio of the s1 current from its left inputs to that
from its right inputs. The first-stage pole takes the rest and is fitted to
the measured transadmittance divided by the mirror's doublet. Both follow the
regions as the other input-stage parameters do. The scratch runs that traced
the phase to these parts are in the Design notes, section Model phase margin
and slew.

Slew
----

Both full-scale edges of the follower are set by the first stage's current
into the Miller capacitance. The output stage has current to spare over
nearly all of each edge: MO1 sinks well above its quiescent current on the
falling edge with s1 only slightly above rest, and on the rising edge MO1
keeps part of MO2's current except in its first few tens of nanoseconds.
Each edge crosses the input regions, because the N switch follows the higher
input and the P switch the lower one, and the tail nodes follow the moving
output.

- Rising edge. The first stage sinks current from s1. The N pair takes its
  whole tail directly from s1, and the P pair acts through the mirror, less
  the current that charges the P tail node, which rises with the output. The
  edge starts from the bottom region, where the N switch had given the N tail
  to the P pair through the 1:3 mirror. That current dies away over the first
  few tens of nanoseconds, and meanwhile it drives s1 down and turns MO1 off,
  so MO2 alone charges the load. Once the output passes the upper transition,
  the P switch gives the P tail to the N pair, which then sinks up to four
  tails. The middle of the edge is its slowest part, and the rate between
  20 % and 80 % averages all three phases.
- Falling edge. The first stage sources current into s1. The P pair acts
  directly through the fold node, and the N pair through the mirror, less the
  current that the N tail node gives up as it falls with the output. After a
  short burst at the start, while the P tail node discharges from near avdd
  through the P pair, the edge runs in the middle region to below its 80 %
  point. No region change speeds it up, so it is slower than the rising edge.

A static sweep at a large input difference sees none of this, since there
each pair delivers its whole tail in either direction, and the two directions
agree closely in the middle region. The model therefore takes one limit for
each edge from the transistor step bench. The limits slew_rise and slew_fall
are the currents that the s1 to out capacitance (cc + cf) draws at the
transistor follower's slew rates.
They are averages over edges that cross the regions, not the current of any
one region, so a step that stays within one region (a smaller step, or one
near a rail) can slew at another rate in the transistors than in the model.

Agreement with the transistors
------------------------------

The same bench runs the model in a broken loop that matches the loop bench
(inp through 1 kOhm, loop broken at inn, output held at VDD/2, 2 pF), then the
loop bench itself on the transistors, and prints the GBW and phase margin of
both at each common-mode. It then runs the model follower on the stimulus of
the step bench (model/step.sp) and measures both edges as the step bench does.
Three rows hold the worst of each comparison at every corner.

===================  ==================  ================================================  ===========
Figure               Row                 Compared                                          Limit
===================  ==================  ================================================  ===========
gbw_error_pct        model_gbw           GBW, worst relative error of the three            10 %
                                         common-modes
pm_error_deg         model_phase_margin  phase margin, largest difference of the three     5 deg
                                         common-modes
slew_error_pct       model_slew          slew rate, worst relative error of the two        10 %
                                         full-scale edges
===================  ==================  ================================================  ===========

model_gbw is a row of the specification. model_phase_margin and model_slew are
the project's own. The slew comparison checks how the model's first stage,
Miller capacitance and output stage carry the limits through an edge, not the
limits themselves, which come from the same step. The phase margin of the model may be used for loop studies at its
own corner, but not in place of the loop bench for a row.

Figures at the four corners
---------------------------

The tables below are written by scripts/datasheet.py (``make datasheet``) from
the model bench's run folders of the same ``signoff run signoff/kunra.toml``
as the tables of the datasheet, at tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C),
ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C), with the input stage
extracted and the other blocks on their schematics. The first gives the
parameters, the second the loop gain of the model and of the transistors, and
the third the slew rates of the full-scale steps.

.. include:: model_tables.rst

Records
-------

The follower's settling is recorded from the model, not from CI. The bench
``model_step`` of model/records.toml takes the parameters at each corner as
above, runs model/step.sp with the stimulus of the transistor step bench (a
follower from 0.15 V to VDD-0.15 V and back, 1 ns edges through 1 kOhm, 2 pF,
then a 0.1 V step at VDD/2), and measures it with the step bench's own
post-processing. Settling is to half an LSB of 12 bits of the supply
(VDD/8192) about the output's own final value, from the start of the edge.
The small step settles to 0.1 % of its height.

``make model-records`` runs ``signoff sim model/records.toml model_step`` at
the four corners, which made the model figures below with the first-stage
poles and the two slew limits in place. The transistor figures beside them
come from ``signoff sim signoff/kunra.toml step`` at the same corners (input
stage extracted) and agree with the datasheet's.

=======  =======  =============  ===================  ==============  ====================  ============  ==================
Corner   Band     Rising, model  Rising, transistors  Falling, model  Falling, transistors  Small, model  Small, transistors
=======  =======  =============  ===================  ==============  ====================  ============  ==================
tt       0.40 mV  218 ns         220 ns               287 ns          213 ns                71 ns         61 ns
ss_hot   0.37 mV  242 ns         230 ns               316 ns          241 ns                96 ns         85 ns
ss_cold  0.37 mV  229 ns         211 ns               288 ns          219 ns                84 ns         76 ns
ff_cold  0.44 mV  210 ns         212 ns               261 ns          221 ns                46 ns         70 ns
=======  =======  =============  ===================  ==============  ====================  ============  ==================

The model settles the rising edge within 10 % of the transistors' time and
the falling edge 18 % to 35 % later, although the slew rates of both edges
agree. The small step settles up to 16 % later in the model at tt and
the slow corners and a third sooner at ff_cold. These records are estimates
from the model and do not replace a transistor run where a row depends on
them.

Limits of the model
-------------------

- The first stage's lag is two single poles fitted from 1 MHz to 30 MHz.
  Above that the transistors lose less gain than the poles do, so the gain
  margin and any ringing above about 50 MHz are not modelled.
- The slew limits are averages over the full-scale follower edges (see Slew).
  The overload recovery after the output has been driven into a rail is not
  modelled either, because s1 has no limit of its own.
- r1 is the value at VDD/2, so the DC gain is right only there.
- No noise, no supply rejection and no test mode. Supply and temperature act
  only through the parameters of the corner.

Planted fault
-------------

tests/faults/nulling_resistor_inverse_gm.patch sizes Rz to 1/gm(MO1), about
1 kOhm, which is what a literal reading of "near 1/gm of the output device"
gives. The model bench then reads rz as 1.10 kOhm at tt in place of 3.98 kOhm,
and the loop bench's gm(MO1)·Rz falls to 0.978 at tt, 0.943 at ss_hot and
0.977 at ff_cold, so row nulling_resistor (at least 1.1) fails. At ss_cold it
stays at 1.138. This was run on a copy of the project with ``signoff sim
signoff/kunra.toml loop`` at the four corners, before the first-stage poles
were added to the model. The model then still agreed with the transistors
within 2.1 % at tt with the fault in place, which shows that it follows the
circuit it is taken from.
