* body of the modes benches, included after the common-mode and tester sequence of each deck
.include spice/kunra.spice
.csparam stop_time={stop}

* gmin ten times the default, a 20 ns step limit and 100 MOhm across the reference
* source: without them, gear stops with a timestep too small at ibias on some code changes
.options gmin=1e-11

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u
Cibias ibias 0 1p
Ribias avdd ibias 100Meg

* tester, 10 MHz, through its output resistance into the pad capacitance
Rrst rst_src tm_rst_n 1k
Rclk clk_src tm_clk 1k
Rdin din_src tm_din 1k
Rupd upd_src tm_upd 1k
Crst tm_rst_n 0 1p
Cclk tm_clk 0 1p
Cdin tm_din 0 1p
Cupd tm_upd 0 1p
Cdout tm_dout 0 1p

* register at transistor level
xreg dvdd 0 tm_rst_n tm_clk tm_din tm_upd tm_dout n_only n_only_b p_only p_only_b
+ p_copy p_copy_b n_copy n_copy_b kunra_testreg

* follower at the deck's common-mode, every sense port read, atest held at 1.5 V
Vin src 0 {vcm}
Rsrc src inp 1k
Cload out 0 2p
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
Vmn sense_mn 0 0
Vmp avdd sense_mp 0
Vtn sense_tn 0 0
Vtp avdd sense_tp 0
Vatest atest 0 1.5
xdut avdd 0 ibias inp out out sense_swn sense_swp sense_mn sense_mp sense_tn sense_tp atest atest
+ n_only n_only_b p_only p_only_b p_copy p_copy_b n_copy n_copy_b kunra_testcore

.control
set wr_vecnames
set wr_singlescale
save src out dvdd Vdd#branch Vatest#branch Vswn#branch Vswp#branch Vmn#branch Vmp#branch
+ Vtn#branch Vtp#branch n_only p_only p_copy n_copy
tran 10n $&stop_time 0 20n
let idd = -i(Vdd)

* atest current counted out of the pin
let iatest = i(Vatest)
let iswn = i(Vswn)
let iswp = i(Vswp)
let inpair = 10 * i(Vtn) + i(Vmn) - iswn
let ippair = 10 * i(Vtp) + i(Vmp) - iswp
wrdata modes.txt idd iatest iswn iswp inpair ippair v(src) v(out) v(dvdd)
.endc
