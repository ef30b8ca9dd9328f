* kunra output stage two-port at its operating point
.include operating.inc
.csparam supply={vdd}

* supplies and reference, the output stage on a supply and ground of its own
Vdd avdd 0 {vdd}
Vdd2 avdd2 0 {vdd}
Vss2 avss2 0 0
Iref avdd ibias 10u
xbias avdd 0 ibias ncas ntail pbias ptail pload vswn vswp ncc pcc pidle nstarve pstarve
+ kunra_bias
xoutput avdd2 avss2 s1 out pload kunra_output

* s1 at its operating point, output at mid-supply
Vs1 s1 0 {vs1} ac 0
Vout out 0 {vdd/2} ac 0

.control
set wr_vecnames
set wr_singlescale
save i(Vs1) i(Vout) i(Vdd2) i(Vss2)

* quiescent current of MO1 and MO2
op
let isink = i(Vss2)
let isource = -i(Vdd2)
wrdata quiescent.txt isink isource
setplot const

* admittances, conductance at 1 kHz and capacitance at 1 MHz
alter Vs1 ac = 1
ac dec 1 1k 1meg
let y11 = -i(Vs1)
let y21 = -i(Vout)
wrdata y_s1.txt y11 y21
setplot const
alter Vs1 ac = 0
alter Vout ac = 1
ac dec 1 1k 1meg
let y12 = -i(Vs1)
let y22 = -i(Vout)
wrdata y_out.txt y12 y22
setplot const

* output swing, s1 held
dc Vout 0 $&supply 5m
let isink = i(Vss2)
let isource = -i(Vdd2)
wrdata swing.txt isink isource
.endc
.end
