* kunra model follower at dc and on a large step up and down
.include model.inc
.param vdd=3.3

Vdd avdd 0 {vdd}
Vin src 0 PWL(0 1.0 1u 1.0 1.001u 2.3 3u 2.3 3.001u 1.0 6u 1.0)
Rsrc src inp 1k
Cload out 0 2p
Namplifier inp out out avdd 0 kunra_corner

.control
set wr_vecnames
set wr_singlescale
op
let error = v(out) - v(inp)
wrdata follower_dc.txt error
setplot const
tran 1n 6u
wrdata follower_step.txt v(src) v(out)
.endc
.end
