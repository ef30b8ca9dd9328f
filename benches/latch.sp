* kunra switch loop released from a forced latched start, common-mode VDD-0.05 V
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

* loop broken at inn, closed at dc with the output at mid-supply
Vcm cm 0 {vdd-0.05}
Rsrc cm inp 1k
Vbrk out inn dc {0.05-vdd/2}
Cload out 0 2p
xdut avdd 0 dvdd ibias inp inn out atest tm_rst_n tm_clk tm_din tm_upd tm_dout kunra

* n tail node held low at the start, so both switches conduct
.ic v(xdut.xinput.tn)=0.1

.control
set wr_vecnames
set wr_singlescale
save @n.xdut.xinput.xmswn.nsg13_hv_nmos[ids] @n.xdut.xinput.xmswp.nsg13_hv_pmos[ids] out
tran 10n 10u
let iswn = abs(@n.xdut.xinput.xmswn.nsg13_hv_nmos[ids])
let iswp = abs(@n.xdut.xinput.xmswp.nsg13_hv_pmos[ids])
wrdata latch.txt iswn iswp v(out)
.endc
.end
