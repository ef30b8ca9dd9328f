* kunra follower dc error from 0.15 V to VDD-0.15 V
.include spice/kunra.spice
.csparam supply={vdd}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u

* unity-gain follower, switch paths sensed, copies off
Vin src 0 {vdd/2}
Rsrc src inp 1k
Cload out 0 2p
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
xdut avdd 0 ibias inp out out sense_swn sense_swp 0 avdd 0 avdd 0 avdd 0 avdd ncc pcc vswn vswp pidle nstarve pstarve kunra_core

.control
set wr_vecnames
set wr_singlescale
save src out Vswn#branch Vswp#branch
let first = 0.15
let last = supply - 0.15
dc Vin $&first $&last 10m
let iswn = i(Vswn)
let iswp = i(Vswp)
wrdata track.txt v(src) v(out) iswn iswp
.endc
.end
