* kunra follower on a slow rail-to-rail input ramp
.include spice/kunra.spice

* supplies and reference
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd ibias 10u

* test port, held in normal mode
Ratest atest 0 1Meg
Vrst tm_rst_n 0 0
Vclk tm_clk 0 0
Vdin tm_din 0 0
Vupd tm_upd 0 0
Rdout tm_dout 0 1Meg

* unity-gain follower, 0 to VDD in 200 us
Vin src 0 PWL(0 0 10u 0 210u {vdd} 220u {vdd})
Rsrc src inp 1k
Cload out 0 2p
xdut avdd 0 dvdd ibias inp out out atest tm_rst_n tm_clk tm_din tm_upd tm_dout kunra

.control
set wr_vecnames
set wr_singlescale
save src out
tran 50n 220u
wrdata ramp.txt v(src) v(out)
.endc
.end
