* kunra tail copies against their tail units over the test-pin range, then switched off
.include spice/kunra.spice
.param on=1

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u

* switch paths and one unit of each tail sensed
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
Vtn sense_tn 0 0
Vtp avdd sense_tp 0
xdut avdd 0 ibias inp out out sense_swn sense_swp 0 avdd sense_tn sense_tp
+ gcn gcp tcn tcp ncc pcc vswn vswp pidle nstarve pstarve kunra_core

* copy cascode gates on their biases, or on their off rails as the mux will drive them
Egn gcn 0 vol='on * v(ncc)'
Egp gcp 0 vol='on * v(pcc) + (1 - on) * v(avdd)'

* unity-gain follower, input at mid-supply
Vcm cm 0 {vdd/2}
Rsrc cm inp 1k
Cload out 0 2p

* both copy drains held on the test pin, each through its own sense source
Vpin pin 0 0.5
Vcn pin tcn 0
Vcp tcp pin 0

.control
set wr_vecnames
set wr_singlescale
save Vcn#branch Vcp#branch Vtn#branch Vtp#branch Vswn#branch Vswp#branch
dc Vpin 0.5 2.5 10m
let icn = i(Vcn)
let icp = i(Vcp)
let itn = i(Vtn)
let itp = i(Vtp)
let iswn = i(Vswn)
let iswp = i(Vswp)
wrdata copy.txt icn icp itn itp iswn iswp
setplot const

* both copies off
alterparam on = 0
reset
dc Vpin 0.5 2.5 10m
let icn = i(Vcn)
let icp = i(Vcp)
let iswn = i(Vswn)
let iswp = i(Vswp)
wrdata copy_off.txt icn icp iswn iswp
.endc
.end
