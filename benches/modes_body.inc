* body of the modes benches, included after the common-mode and tester sequence of each deck
.include spice/kunra.spice
.csparam stop_time={stop}

* gear of the second order (the configuration's method) with a truncation
* tolerance of 1 instead of 7: with 7 or 3, with or without gmin ten times the
* default or 1 pF with 100 MOhm on ibias, gear stopped with timestep too small
* somewhere in the decks at ff_cold (0.12 us to 132.3 us in), naming ibias or
* its clamp; with 1 the twelve decks ran through at the four corners, with gmin
* at 1e-11 S and without it alike, so gmin stays at its default, and 1 pF with
* 100 MOhm on ibias was not needed; a step limit of 100 ns instead of 20 ns ran
* through as well, with the same switch peaks at ff_cold and about a sixth
* fewer points (design notes, section Test-mode decks on gear)
.options trtol=1

* avdd ramps up over the first microsecond and the reference over the second,
* as a reference made on the board from avdd would, so the deck starts from a
* trivial operating point and ibias never has to take a current while the
* bias cannot sink it
Vdd avdd 0 PWL(0 0 1u {vdd})
Iref avdd ibias PWL(0 0 1u 0 2u 10u)
* the reference source on the bench cannot drive ibias above avdd, and the
* diode stands for that compliance; its current is read through Vclamp and
* must stay at leakage level
Vclamp ibias clamp 0
Dclamp clamp avdd dclamp
.model dclamp d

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
Vin src 0 PWL(0 0 1u {vcm})
Rsrc src inp 1k
Cload out 0 2p
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
Vmn sense_mn 0 0
Vmp avdd sense_mp 0
Vtn sense_tn 0 0
Vtp avdd sense_tp 0
Vatest atest 0 PWL(0 0 1u 1.5)
xdut avdd 0 ibias inp out out sense_swn sense_swp sense_mn sense_mp sense_tn sense_tp atest atest
+ n_only n_only_b p_only p_only_b p_copy p_copy_b n_copy n_copy_b kunra_testcore

.control
set wr_vecnames
set wr_singlescale
save src out dvdd Vdd#branch Vatest#branch Vswn#branch Vswp#branch Vmn#branch Vmp#branch
+ Vtn#branch Vtp#branch Vclamp#branch n_only p_only p_copy n_copy
tran 10n $&stop_time 0 100n
let idd = -i(Vdd)

* atest current counted out of the pin
let iatest = i(Vatest)
let iswn = i(Vswn)
let iswp = i(Vswp)
let inpair = 10 * i(Vtn) + i(Vmn) - iswn
let ippair = 10 * i(Vtp) + i(Vmp) - iswp
let iclamp = i(Vclamp)
wrdata modes.txt idd iatest iswn iswp inpair ippair iclamp v(src) v(out) v(dvdd)
+ v(n_only) v(p_only) v(p_copy) v(n_copy)
* cpu time and time points, for the budget of the test-mode decks
rusage time tranpoints traniter
.endc
