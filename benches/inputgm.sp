* kunra input-stage gm over common-mode, biased and loaded by its neighbours
.include spice/kunra_bias.spice
.include spice/kunra_summing.spice
.csparam supply={vdd}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u

* input stage between its bias and the summing stage, s1 held near vgs(MO1)
Vcm cm 0 {vdd/2}
Vdiff cm inp dc 0
Rinn cm inn 1k
xbias avdd 0 ibias ncas ntail pbias ptail pload vswn vswp ncc pcc pidle nstarve pstarve
+ kunra_bias
xinput avdd 0 inp inn ibias pbias ntail ptail vswn vswp pn1 pn2 pp1 pp2
+ sense_swn sense_swp 0 avdd 0 avdd 0 avdd 0 avdd kunra_input
xsumming avdd 0 ibias ncas dn1 dn2 dp1 dp2 s1 kunra_summing
Vs1 s1 0 0.85

* pair drain currents, each sensed as it flows out of the summing stage or into it
Vdn1 dn1 pn1 0
Vdn2 dn2 pn2 0
Vdp1 pp1 dp1 0
Vdp2 pp2 dp2 0

* switch paths sensed, copies off
Vswn avdd sense_swn 0
Vswp sense_swp 0 0

.control
set wr_vecnames
set wr_singlescale
save cm i(Vs1) Vswn#branch Vswp#branch Vdn1#branch Vdn2#branch Vdp1#branch Vdp2#branch
let first = 0.05
let last = supply - 0.05

* gm from two dc sweeps with 1 mV between them
alter Vdiff dc = 0.5m
dc Vcm $&first $&last 10m
let iplus = i(Vs1)
let iswn = i(Vswn)
let iswp = i(Vswp)
wrdata state_plus.txt iswn iswp
let in1 = i(Vdn1)
let in2 = i(Vdn2)
let ip1 = i(Vdp1)
let ip2 = i(Vdp2)
wrdata pairs_plus.txt in1 in2 ip1 ip2
alter Vdiff dc = -0.5m
dc Vcm $&first $&last 10m
let gm = (dc1.iplus - i(Vs1)) / 1m
wrdata gm.txt gm
let iswn = i(Vswn)
let iswp = i(Vswp)
wrdata state_minus.txt iswn iswp
let in1 = i(Vdn1)
let in2 = i(Vdn2)
let ip1 = i(Vdp1)
let ip2 = i(Vdp2)
wrdata pairs_minus.txt in1 in2 ip1 ip2
.endc
.end
