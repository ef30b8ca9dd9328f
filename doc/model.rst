Behavioural model
=================

model/kunra.va describes the amplifier in Verilog-A as two stages with Miller
compensation. The input stage is a transconductor whose gm, current limit,
offset and input capacitance follow the three regions of the constant-gm
input, and it drives the first-stage node s1. The output stage is the common
source MO1 against the constant current of MO2, with Cc and Rz between s1 and
out. The model has two poles (s1 and out), the nulling zero of Rz and Cc, a
tanh limit on the first-stage current and a smooth limit of the output near
each rail. It is continuous in time and uses no cross, timer, transition,
idtmod or absdelay.

Every parameter is taken, at the corner in use, from simulations of the blocks
at transistor level, so the model is only as good as the corner it was taken
at. It is compiled by OpenVAF (``make model`` writes build/model/kunra.osdi).
In ngspice the compiled file is loaded by an ``osdi`` line in the .spiceinit
of the run folder, or by ``pre_osdi`` in the .control section, and the
amplifier is an instance whose name starts with N, with a .model card of
module ``kunra_model``::

   Namplifier inp inn out avdd avss kunra_corner
   .model kunra_corner kunra_model gm_low=109.3u ...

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

Each quantity X of the input stage (gm, slew, offset, cin) has one value per
region, and gm has a bump at each transition::

   X = X_low + (X_mid - X_low) s_low + (X_high - X_mid) s_high
   gm1 = gm + 4 bump_low s_low (1 - s_low) + 4 bump_high s_high (1 - s_high)

The first stage pulls s1 down for a positive input, and s1 rests at 0 V::

   i(s1 -> avss) = slew tanh(gm1 (v(inp) - v(inn) + offset) / slew) + v(s1) / r1 + c1 dv(s1)/dt
   i(inp -> avss) = d(cin v(inp))/dt, and the same at inn

Rz and Cc are in series from s1 to out, and cf (mostly the gate-drain
capacitance of MO1) is directly between them. MO1 follows the EKV
interpolation about its quiescent current iq, with F(x) = ln(1 + exp(x)), so
that it passes smoothly from strong to weak inversion as s1 falls::

   u = inversion + gm2 v(s1) F(inversion) (1 + exp(-inversion)) / (2 iq)
   i_sink = iq (F(u) / F(inversion))^2 tanh(v(out) / knee_low)
   i_source = iq tanh((v(avdd) - v(out)) / knee_high)
   i(out -> avss) = i_sink - i_source + (v(out) - v(avdd) / 2) / r2 + c2 dv(out)/dt

The small-signal gain of MO1 at rest is exactly gm2 for any inversion level.

Parameters
----------

The model bench (``python3 -m kunra.model compare``) takes the parameters
from four decks in model/, each run with the corner's header and cell
netlist. kunra_input is simulated from its extracted layout, so the decks name
no device inside it and read every current at a block terminal.

- operating.sp sweeps s1 with out held at VDD/2 and gives the s1 level (vs1)
  at which the output stage balances, and MO1's current against s1.
- output.sp holds s1 at vs1 and out at VDD/2 and gives the two-port
  admittances of kunra_output, the supply currents of MO1 and MO2, and their
  currents with out swept from rail to rail.
- passives.sp simulates the rppd and cap_cmim instances of kunra_output alone,
  copied from the netlist, at the levels that they see in the loop.
- input.sp holds s1 at vs1 and drives kunra_input (biased by kunra_bias and
  loaded by kunra_summing) with inn driven directly and inp through 1 kOhm.

Conductances are read at 1 kHz and capacitances at 1 MHz. The three
common-modes are 0.05 V, VDD/2 and VDD-0.05 V, as in the loop bench.

=============  =====  ==========================================================  ========  ========  ========  ========
Parameter      Unit   Taken from                                                  tt        ss_hot    ss_cold   ff_cold
=============  =====  ==========================================================  ========  ========  ========  ========
gm_low         uS     fit to gm over 0.05 V to VDD-0.05 V (10 mV steps)           109.3     94.8      117.9     123.9
gm_mid         uS     same fit                                                    92.3      79.6      99.0      104.3
gm_high        uS     same fit                                                    97.9      84.3      103.9     109.6
center_low     V      same fit                                                    0.997     1.038     1.071     0.951
center_high    V      same fit                                                    2.350     2.038     1.962     2.679
width_low      mV     same fit                                                    70.3      84.5      68.1      61.8
width_high     mV     same fit                                                    64.6      77.3      59.2      56.4
bump_low       uS     same fit                                                    12.9      11.3      14.2      14.7
bump_high      uS     same fit                                                    12.3      10.9      13.6      14.1
slew_low       uA     mean of the s1 currents at -1.2 V and +1.2 V difference     30.7      31.1      30.9      30.7
slew_mid       uA     same, VDD/2                                                 19.5      19.4      19.5      19.6
slew_high      uA     same, VDD-0.05 V                                            36.2      34.7      35.8      36.4
offset_low     mV     input difference at zero s1 current, sign reversed          -1.02     -0.96     -0.51     -1.18
offset_mid     mV     same, VDD/2                                                 -0.93     -0.79     -0.32     -1.09
offset_high    mV     same, VDD-0.05 V                                            -0.70     0.37      0.02      -0.95
cin_low        fF     capacitance into inn                                        194.8     193.9     191.8     196.7
cin_mid        fF     same, VDD/2                                                 210.3     205.5     209.5     216.0
cin_high       fF     same, VDD-0.05 V                                            235.6     237.6     232.9     236.6
r1             MOhm   resistance into s1 from the first stage, VDD/2              7.40      4.21      13.46     9.70
c1             fF     capacitance of s1 from the first stage plus MO1's gate      213.8     214.1     211.1     219.0
cc             fF     cap_cmim of kunra_output alone                              1003      1103      1102      903
rz             kOhm   rppd of kunra_output alone                                  3.975     4.410     4.338     3.563
cf             fF     s1 to out capacitance of kunra_output less cc               14.5      14.0      14.2      14.9
gm2            uS     transconductance of kunra_output                            954.7     836.4     1010.2    1060.0
iq             uA     MO2 current at rest                                         97.3      97.6      97.0      97.0
r2             kOhm   output resistance of kunra_output                           120.2     132.2     109.4     110.9
c2             fF     out capacitance of kunra_output less the s1 to out part     395.1     386.5     386.2     404.8
knee_low       mV     out level where MO1 keeps tanh(1) of its VDD/2 current      129.7     132.4     122.5     134.4
knee_high      mV     distance from avdd where MO2 keeps tanh(1) of its current   104.1     116.7     96.2      94.1
inversion             fit to MO1's current from 2 % to 3 times iq                 3.00      2.85      3.27      3.18
=============  =====  ==========================================================  ========  ========  ========  ========

The gm fit has nine parameters and misses the transistor sweep by at most
1.6 % (ff_cold), near 1.2 V, where gm settles after the lower transition. The offset is the
systematic one of the nominal models, with no mismatch. r1 only sets the DC
gain, which the bench does not compare, and is taken at VDD/2 alone (it is
9.8 MOhm at the bottom and 5.8 MOhm at the top at tt). The 2 pF load is part
of the bench, not of the model.

Agreement with the transistors
------------------------------

The same bench runs the model in a broken loop that matches the loop bench
(inp through 1 kOhm, loop broken at inn, output held at VDD/2, 2 pF) and then
the loop bench itself on the transistors, and prints the GBW of both at each
common-mode and the worst relative error as ``gbw_error_pct``. The
specification allows 10 %. The figures below come from ``signoff sim`` of the
model bench at the four corners, with the input stage extracted and the other
blocks on their schematics.

=======  ===========  ==============  ===================  =========  ============  ===============
Corner   Common-mode  GBW, model      GBW, transistors     Error      PM, model     PM, transistors
=======  ===========  ==============  ===================  =========  ============  ===============
tt       0.05 V       16.70 MHz       16.27 MHz            +2.65 %    87.8 deg      77.5 deg
tt       VDD/2        14.09 MHz       13.94 MHz            +1.13 %    88.2 deg      78.4 deg
tt       VDD-0.05 V   14.91 MHz       14.52 MHz            +2.69 %    88.1 deg      80.7 deg
ss_hot   0.05 V       13.26 MHz       12.91 MHz            +2.72 %    89.3 deg      79.8 deg
ss_hot   VDD/2        11.16 MHz       11.06 MHz            +0.93 %    89.4 deg      80.7 deg
ss_hot   VDD-0.05 V   11.75 MHz       11.32 MHz            +3.73 %    89.4 deg      81.1 deg
ss_cold  0.05 V       17.02 MHz       16.54 MHz            +2.89 %    93.3 deg      82.6 deg
ss_cold  VDD/2        14.15 MHz       14.00 MHz            +1.10 %    92.9 deg      82.9 deg
ss_cold  VDD-0.05 V   14.83 MHz       14.38 MHz            +3.12 %    93.1 deg      84.8 deg
ff_cold  0.05 V       20.68 MHz       20.14 MHz            +2.67 %    85.1 deg      73.7 deg
ff_cold  VDD/2        17.45 MHz       17.23 MHz            +1.25 %    85.9 deg      74.7 deg
ff_cold  VDD-0.05 V   18.26 MHz       17.80 MHz            +2.62 %    85.7 deg      77.8 deg
=======  ===========  ==============  ===================  =========  ============  ===============

The worst error is 3.73 % (ss_hot, VDD-0.05 V). The model is high everywhere,
and its phase margin is 8 to 12 degrees above the transistors', because it
has no pole or doublet beyond s1 and out. The summing mirror pole (above five
times the GBW) and the fold nodes take that phase in the transistors. The
phase margin of the model must not be used in place of the loop bench.

Records
-------

The follower's step response is recorded from the model, not from CI. The
bench ``model_step`` of model/records.toml takes the parameters at each corner
as above, runs model/step.sp with the stimulus of the transistor step bench (a
follower from 0.15 V to VDD-0.15 V and back, 1 ns edges through 1 kOhm, 2 pF,
then a 0.1 V step at VDD/2), and measures it with the step bench's own
post-processing. Settling is to half an LSB of 12 bits of the supply
(VDD/8192) about the output's own final value, from the start of the edge.
Slew is read between 20 % and 80 % of the full-scale step.

``make model-records`` runs ``signoff sim model/records.toml model_step`` at
the four corners, which made the model figures below. The transistor figures
beside them come from ``signoff sim signoff/kunra.toml step`` at the same
corners (input stage extracted).

Settling to 12 bits after a full-scale step into 2 pF:

=======  =======  =============  ===================  ==============  ====================
Corner   Band     Rising, model  Rising, transistors  Falling, model  Falling, transistors
=======  =======  =============  ===================  ==============  ====================
tt       0.40 mV  231 ns         334 ns               217 ns          186 ns
ss_hot   0.37 mV  215 ns         329 ns               242 ns          313 ns
ss_cold  0.37 mV  216 ns         337 ns               216 ns          209 ns
ff_cold  0.44 mV  229 ns         246 ns               199 ns          184 ns
=======  =======  =============  ===================  ==============  ====================

Large-signal response, slew rate of the full-scale step, and settling of the
0.1 V step to 0.1 % of its height:

=======  ==============  ===================  ===============  ====================  ==============  ===================
Corner   Rising, model   Rising, transistors  Falling, model   Falling, transistors  Small, model    Small, transistors
=======  ==============  ===================  ===============  ====================  ==============  ===================
tt       18.98 V/us      22.64 V/us           20.18 V/us       16.58 V/us            73 ns           51 ns
ss_hot   17.60 V/us      21.68 V/us           18.91 V/us       15.09 V/us            96 ns           73 ns
ss_cold  17.98 V/us      20.87 V/us           19.26 V/us       15.10 V/us            83 ns           66 ns
ff_cold  20.77 V/us      24.58 V/us           21.88 V/us       18.81 V/us            55 ns           56 ns
=======  ==============  ===================  ===============  ====================  ==============  ===================

The model reaches the 12-bit band on the rising edge up to a third sooner than
the transistors. After the rising step the transistors leave a tail of about
0.8 mV that decays with a time constant near 0.2 us (tt), which the model has
no element for. The model's slew rates are within 28 % of the transistors', but
the asymmetry is reversed: the transistors rise faster than they fall, and the
model, whose current limit is the mean of the two polarities of a static
measurement, does the opposite. At tt and the slow corners the small step
settles later in the model, as expected of a loop with a phase margin near
88 degrees against about 80 degrees in the transistors. These records are estimates from the model
and do not replace a transistor run where a row depends on them.

Limits of the model
-------------------

- No pole or doublet beyond s1 and out, so the phase margin is high and the
  slow settling tail of the transistors is missing.
- s1 has no limit of its own. With the output driven into a rail the model
  does not show the overload recovery of the transistors.
- The current limit of each region is the same for both polarities, the mean
  of the two static values (they differ by up to 9 % at the top).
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
signoff/kunra.toml loop`` at the four corners. The model still agrees with the
transistors within 2.1 % at tt with the fault in place, which shows that it
follows the circuit it is taken from.
