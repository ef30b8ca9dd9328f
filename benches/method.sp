* kunra loop gain from a closed follower against the broken loop, VDD/2
.include spice/kunra.spice

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u
Iref2 avdd ibias2 10u

* closed follower, switch paths sensed, copies off
Vin src 0 dc {vdd/2} ac 1
Rsrc src inp 1k
Cload out 0 2p
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
xfollower avdd 0 ibias inp out out sense_swn sense_swp 0 avdd 0 avdd 0 avdd 0 avdd ncc pcc vswn vswp pidle nstarve pstarve kunra_core

* broken loop, as in the loop bench
Vcm cm 0 {vdd/2}
Rsrc2 cm inp2 1k
Vbrk out2 inn2 dc 0 ac 0
Cload2 out2 0 2p
Vswn2 avdd sense_swn2 0
Vswp2 sense_swp2 0 0
xloop avdd 0 ibias2 inp2 inn2 out2 sense_swn2 sense_swp2 0 avdd 0 avdd 0 avdd 0 avdd ncc2 pcc2
+ vswn2 vswp2 pidle2 nstarve2 pstarve2 kunra_core

.control
set wr_vecnames
set wr_singlescale
save out src out2 inn2 Vswn#branch Vswp#branch Vswn2#branch Vswp2#branch
op
let iswn = i(Vswn)
let iswp = i(Vswp)
wrdata state_follower.txt iswn iswp
let iswn = i(Vswn2)
let iswp = i(Vswp2)
wrdata state_loop.txt iswn iswp
setplot const
ac dec 40 1k 1g
let h = v(out)/v(src)
wrdata follower.txt h
alter Vin ac = 0
alter Vbrk ac = 1
ac dec 40 1k 1g
let t = -v(out2)/v(inn2)
wrdata loop.txt t
.endc
.end
