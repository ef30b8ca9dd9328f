* kunra follower step response, full scale and small signal
.include spice/kunra.spice

.param low={0.15} high={vdd-0.15}
.param small={vdd/2+0.1}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u

* follower, switch paths sensed, copies off
Vin src 0 PWL(0 {low} 1u {low} 1.001u {high} 6u {high} 6.001u {low}
+ 11u {low} 11.001u {vdd/2} 14u {vdd/2} 14.001u {small} 17u {small})
Rsrc src inp 1k
Cload out 0 2p
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
xdut avdd 0 ibias inp out out sense_swn sense_swp 0 avdd 0 avdd 0 avdd 0 avdd ncc pcc vswn vswp pidle nstarve pstarve kunra_core

.control
set wr_vecnames
set wr_singlescale
save src out
tran 1n 17u
wrdata step.txt v(src) v(out)
.endc
.end
