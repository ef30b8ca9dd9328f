* kunra loop gain from a closed follower against the broken loop, VDD/2
.include spice/kunra.spice

* supplies and reference
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd ibias 10u
Iref2 avdd ibias2 10u

* test port, held in normal mode
Ratest atest 0 1Meg
Vrst tm_rst_n 0 0
Vclk tm_clk 0 0
Vdin tm_din 0 0
Vupd tm_upd 0 0
Rdout tm_dout 0 1Meg

* closed follower
Vin src 0 dc {vdd/2} ac 1
Rsrc src inp 1k
Cload out 0 2p
xfollower avdd 0 dvdd ibias inp out out atest tm_rst_n tm_clk tm_din tm_upd tm_dout kunra

* broken loop, as in the loop bench
Vcm cm 0 {vdd/2}
Rsrc2 cm inp2 1k
Vbrk out2 inn2 dc 0 ac 0
Cload2 out2 0 2p
xloop avdd 0 dvdd ibias2 inp2 inn2 out2 atest tm_rst_n tm_clk tm_din tm_upd tm_dout kunra

.control
set wr_vecnames
set wr_singlescale
save out src out2 inn2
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
