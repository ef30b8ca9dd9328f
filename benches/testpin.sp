* kunra tail copies at the test pin with the register acting, pin held from 0.5 V to 2.5 V
.include benches/testpin_stimulus.inc
.include spice/kunra.spice
.csparam stop_time={stop}

* integration, truncation tolerance, step limit and reference source as in the
* modes decks; without trtol=1 gear was not tried here, and with it the deck ran
* through at the four corners with gmin ten times the default and without it
.options trtol=1

* avdd ramps up over the first microsecond and the reference over the second,
* as in the modes decks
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

* follower at VDD/2 as the tester runs it, tail units and switches sensed
Vin src 0 PWL(0 0 1u {vdd/2})
Rsrc src inp 1k
Cload out 0 2p
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
Vtn sense_tn 0 0
Vtp avdd sense_tp 0
xdut avdd 0 ibias inp out out sense_swn sense_swp 0 avdd sense_tn sense_tp atest atest
+ n_only n_only_b p_only p_only_b p_copy p_copy_b n_copy n_copy_b kunra_testcore

* test pin stepped through 0.5 V to 2.5 V in each copy code, 3 us a level
Vpin atest 0 PWL(0 0 1u 1.5 15u 1.5 15.1u 0.5 18u 0.5 18.1u 1.0 21u 1.0 21.1u 1.5
+ 24u 1.5 24.1u 2.0 27u 2.0 27.1u 2.5 35u 2.5 35.1u 0.5 38u 0.5 38.1u 1.0
+ 41u 1.0 41.1u 1.5 44u 1.5 44.1u 2.0 47u 2.0 47.1u 2.5 50u 2.5)

.control
set wr_vecnames
set wr_singlescale
save Vpin#branch Vtn#branch Vtp#branch Vswn#branch Vswp#branch Vclamp#branch atest
tran 10n $&stop_time 0 100n

* pin current counted out of the pin
let ipin = i(Vpin)
let itn = i(Vtn)
let itp = i(Vtp)
let iswn = i(Vswn)
let iswp = i(Vswp)
let iclamp = i(Vclamp)
wrdata testpin.txt ipin itn itp iswn iswp iclamp v(atest)
* cpu time and time points, for the budget of the test-mode decks
rusage time tranpoints traniter
.endc
.end
