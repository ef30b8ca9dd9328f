* kunra output stage, s1 level that holds the output at mid-supply
.csparam supply={vdd}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u
xbias avdd 0 ibias ncas ntail pbias ptail pload vswn vswp ncc pcc pidle nstarve pstarve
+ kunra_bias

* output held at mid-supply as in the loop bench
xoutput avdd 0 s1 out pload kunra_output
Vs1 s1 0 0.8
Vout out 0 {vdd/2}

.control
set wr_vecnames
set wr_singlescale
save i(Vout)
dc Vs1 0.3 1.5 1m
let iout = i(Vout)
wrdata s1.txt iout
.endc
.end
