* kunra follower on a slow rail-to-rail input ramp
.include spice/kunra.spice

* supplies ramp up from zero in the first microsecond and the reference in
* two, so the deck starts from a trivial operating point: the shipped netlist
* has no operating point at full supply by gmin or source stepping (design
* notes, section Operating point of the shipped netlist); the follower has
* settled long before the input ramp starts at 10 us
Vdd avdd 0 PWL(0 0 1u {vdd})
Vdvdd dvdd 0 PWL(0 0 1u {dvdd})
Iref avdd ibias PWL(0 0 2u 10u)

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

* backward Euler, because with gear of the second order the deck stopped at
* ff_cold as avdd rose through 0.6 V
.options maxord=1

.control
set wr_vecnames
set wr_singlescale
save src out
tran 50n 220u 0 200n
wrdata ramp.txt v(src) v(out)
.endc
.end
