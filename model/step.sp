* kunra model follower step response, full scale and small signal
.include model.inc
.csparam supply={vdd}
.param low={0.15} high={vdd-0.15}
.param small={vdd/2+0.1}

* supply
Vdd avdd 0 {vdd}

* follower with the stimulus of the transistor step bench
Vin src 0 PWL(0 {low} 1u {low} 1.001u {high} 6u {high} 6.001u {low}
+ 11u {low} 11.001u {vdd/2} 14u {vdd/2} 14.001u {small} 17u {small})
Rsrc src inp 1k
Cload out 0 2p
Namplifier inp out out avdd 0 kunra_corner

.control
set wr_vecnames
set wr_singlescale
save src out
tran 1n 17u
wrdata step.txt v(src) v(out)
.endc
.end
