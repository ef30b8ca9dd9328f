* kunra supply current at three input levels, from a transient
.include spice/kunra.spice

* supplies ramp up from zero in the first microsecond and the reference in
* two, as in the ramp bench, so the deck starts from the trivial operating point
* of zero supplies: the shipped netlist has no operating point at full supply by
* gmin or source stepping (design notes, section Operating point of the shipped
* netlist); the first level is read from 15 us, long after the start-up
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

* unity-gain follower, input held at 0.05 V, VDD/2 and VDD-0.05 V
Vin src 0 PWL(0 0.05 20u 0.05 21u {vdd/2} 40u {vdd/2} 41u {vdd-0.05} 60u {vdd-0.05})
Rsrc src inp 1k
Cload out 0 2p
xdut avdd 0 dvdd ibias inp out out atest tm_rst_n tm_clk tm_din tm_upd tm_dout kunra

.control
set wr_vecnames
set wr_singlescale
save src out i(Vdd)
tran 20n 60u
let idd = -i(Vdd)
wrdata idd.txt idd v(src) v(out)
.endc
.end
