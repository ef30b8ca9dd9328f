* kunra input offset at three common-modes, output at mid-supply
.include spice/kunra.spice
.csparam supply={vdd}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u

* switch paths sensed, copies off
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
xdut avdd 0 ibias inp inn out sense_swn sense_swp 0 avdd 0 avdd 0 avdd 0 avdd ncc pcc vswn vswp pidle nstarve pstarve kunra_core

* loop broken at inn, closed at dc with the output at mid-supply
Vcm cm 0 {vdd/2}
Rsrc cm inp 1k
Ebrk out inn vol='vdd/2 - v(cm)'
Cload out 0 2p

.control
set wr_vecnames
set wr_singlescale
save cm inp inn Vswn#branch Vswp#branch

* one sweep in twenty steps, so each point starts from its neighbour and only
* the first needs gmin stepping; points 0, 10 and 20 are the three common-modes
let first = 0.1
let last = supply - 0.1
let step = (last - first) / 20
dc Vcm $&first $&last $&step
let vos = (v(inn) - v(inp)) * 1000
let low = vos[0]
let mid = vos[10]
let high = vos[20]
echo vos_low_mv = $&low
echo vos_mid_mv = $&mid
echo vos_high_mv = $&high
let iswn = i(Vswn)
let iswp = i(Vswp)
wrdata state.txt iswn iswp
.endc
.end
