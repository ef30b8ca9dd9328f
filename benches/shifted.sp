* kunra switch currents over the common-mode, switch references moved 50 mV inward
.include spice/kunra.spice
.csparam supply={vdd}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u

* amplifier built from its blocks, both references shifted toward mid-supply
xbias avdd 0 ibias ncas ntail pbias ptail pload vswnb vswpb ncc pcc pidle nstarve pstarve
+ kunra_bias
Vshiftn vswn vswnb dc 0.05
Vshiftp vswpb vswp dc 0.05
xinput avdd 0 inp inn ibias pbias ntail ptail vswn vswp dn1 dn2 dp1 dp2
+ sense_swn sense_swp sense_mn sense_mp sense_tn sense_tp 0 avdd 0 avdd kunra_input
xsumming avdd 0 ibias ncas dn1 dn2 dp1 dp2 s1 kunra_summing
xoutput avdd 0 s1 out pload kunra_output

* switch paths, mirror outputs and one unit of each tail sensed, copies off
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
Vmn sense_mn 0 0
Vmp avdd sense_mp 0
Vtn sense_tn 0 0
Vtp avdd sense_tp 0

* loop broken at inn, output at mid-supply
Vcm cm 0 {vdd/2}
Rsrc cm inp 1k
Ebrk out inn vol='vdd/2 - v(cm)'
Cload out 0 2p

.control
set wr_vecnames
set wr_singlescale
save cm Vswn#branch Vswp#branch Vmn#branch Vmp#branch Vtn#branch Vtp#branch
let first = 0.05
let last = supply - 0.05
dc Vcm $&first $&last 10m
let iswn = i(Vswn)
let iswp = i(Vswp)
let itn = 10 * i(Vtn)
let itp = 10 * i(Vtp)
let inpair = itn + i(Vmn) - iswn
let ippair = itp + i(Vmp) - iswp
wrdata switch.txt iswn iswp itn itp inpair ippair
.endc
.end
