* kunra nulling resistor and miller capacitor, taken alone from the output stage
.include operating.inc
.include passives.inc
.csparam supply={vdd}

* each element between its own two sources, at the levels it sees in the loop
Vra ra 0 dc {vs1} ac 1
Vrb rb 0 dc {vs1}
Vca ca 0 dc {vs1} ac 1
Vcb cb 0 dc {vdd/2}

.control
set wr_vecnames
set wr_singlescale
save i(Vrb) i(Vcb)
ac dec 1 1k 1meg
let yr = i(Vrb)
let yc = i(Vcb)
wrdata passives.txt yr yc
.endc
.end
