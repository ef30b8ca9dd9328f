* kunra input-stage gm over common-mode, summing mirror pole at its lowest current
.include spice/kunra.spice
.csparam supply={vdd}
.param vcm={vdd/2}

* supplies and reference
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd ibias 10u
Iref2 avdd ibias2 10u

* first stage alone, s1 held near vgs(MO1) to read its output current
Vcm cm 0 {vdd/2}
Vdiff cm inp2 dc 0
Rinn cm inn2 1k
xbias avdd 0 ibias2 ncas2 ntail2 pbias2 ptail2 pload2 vswn2 vswp2 kunra_bias
xinput avdd 0 inp2 inn2 ibias2 pbias2 ntail2 ptail2 vswn2 vswp2 dn1 dn2 dp1 dp2 kunra_input
xsumming avdd 0 ibias2 ncas2 dn1 dn2 dp1 dp2 s1 kunra_summing
Vs1 s1 0 0.85
Iinj dn1 0 dc 0 ac 0

* test port, held in normal mode
Ratest atest 0 1Meg
Vrst tm_rst_n 0 0
Vclk tm_clk 0 0
Vdin tm_din 0 0
Vupd tm_upd 0 0
Rdout tm_dout 0 1Meg

* whole amplifier, loop broken at inn
Vcma cma 0 {vcm}
Rsrc cma inp 1k
Vbrk out inn dc {vdd/2-vcm} ac 1
Cload out 0 2p
xdut avdd 0 dvdd ibias inp inn out atest tm_rst_n tm_clk tm_din tm_upd tm_dout kunra

.control
set wr_vecnames
set wr_singlescale
let first = 0.05
let last = supply - 0.05
let points = vector(3)
let points[0] = first
let points[1] = supply/2
let points[2] = last
let k = 0

* gm from two dc sweeps with 1 mV between them
save cm i(Vs1)
alter Vdiff dc = 0.5m
dc Vcm $&first $&last 10m
let iplus = i(Vs1)
alter Vdiff dc = -0.5m
dc Vcm $&first $&last 10m
let gm = (dc1.iplus - i(Vs1)) / 1m
wrdata gm.txt gm

* mirror pole at the bottom rail, where the mirror carries least
alter Vdiff dc = 0
alter Vcm dc = $&first
alter Iinj ac = 1
save i(Vs1)
ac dec 40 1k 10g
let h = i(Vs1)
wrdata mirror.txt h

* highest unity-gain frequency of the whole amplifier
alter Iinj ac = 0
save out inn
setplot const
foreach point low mid high
  let level = points[k]
  alterparam vcm = $&level
  reset
  ac dec 40 1k 1g
  let t = -v(out)/v(inn)
  wrdata loop_{$point}.txt t
  setplot const
  let k = k + 1
end
.endc
.end
