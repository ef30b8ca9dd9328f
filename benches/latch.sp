* kunra switch loop released from a forced latched start, common-mode VDD-0.05 V
.include spice/kunra.spice

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u

* switch paths sensed, copies off
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
* normal mode as shipped: dvdd present, the register's reset levels on the mode lines
Vdvdd dvdd 0 1.2
xdut avdd 0 ibias inp inn out sense_swn sense_swp 0 avdd 0 avdd 0 avdd
+ 0 dvdd 0 dvdd 0 dvdd 0 dvdd kunra_testcore

* loop broken at inn, closed at dc with the output at mid-supply
Vcm cm 0 {vdd-0.05}
Rsrc cm inp 1k
Vbrk out inn dc {0.05-vdd/2}
Cload out 0 2p

* n tail node held low at the start, so both switches conduct
.ic v(xdut.xcore.xinput.tn)=0.1

.control
set wr_vecnames
set wr_singlescale
save Vswn#branch Vswp#branch out
tran 10n 10u
let iswn = i(Vswn)
let iswp = i(Vswp)
wrdata latch.txt iswn iswp v(out)
.endc
.end
