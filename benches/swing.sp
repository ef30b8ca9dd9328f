* kunra output swing, inverting gain of one about VDD/2
.include spice/kunra.spice

.csparam supply={vdd}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u

* inverting stage, 100 kOhm input and feedback
Vref ref 0 {vdd/2}
Rref ref inp 1k
Vin src 0 0
Rin src inn 100k
Rfb inn out 100k
Cload out 0 2p
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
xdut avdd 0 ibias inp inn out sense_swn sense_swp 0 avdd 0 avdd 0 avdd 0 avdd ncc pcc vswn vswp pidle nstarve pstarve kunra_core

.control
set wr_vecnames
set wr_singlescale
save src out
* the input runs past both rails so the output, not the sweep, sets the ends
let first = -0.5
let last = supply + 0.5
dc Vin $&first $&last 5m
wrdata swing.txt v(src) v(out)
.endc
.end
