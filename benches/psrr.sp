* kunra follower supply and common-mode rejection at VDD/2
.include spice/kunra.spice

* supplies and reference; avss of the amplifier is driven apart from the bench ground
Vdd avdd 0 dc {vdd} ac 0
Vss avss 0 dc 0 ac 0
Iref avdd ibias 10u

* follower with a source in the feedback path for the common-mode run
Vin src 0 dc {vdd/2} ac 0
Rsrc src inp 1k
Vfb inn out dc 0 ac 0
Cload out 0 2p
Vswn avdd sense_swn 0
Vswp sense_swp avss 0
xdut avdd avss ibias inp inn out sense_swn sense_swp avss avdd avss avdd avss avdd avss avdd
+ ncc pcc vswn vswp pidle nstarve pstarve kunra_core

.control
set wr_vecnames
set wr_singlescale
save out
alter Vdd ac = 1
ac dec 20 10 100meg
let h = v(out)
wrdata psrr_pos.txt h
alter Vdd ac = 0
alter Vss ac = 1
ac dec 20 10 100meg
let h = v(out)
wrdata psrr_neg.txt h

* common-mode: the same ac source at both inputs leaves only the common-mode gain at out
alter Vss ac = 0
alter Vin ac = 1
alter Vfb ac = 1
ac dec 20 10 100meg
let h = v(out)
wrdata cmrr.txt h
.endc
.end
