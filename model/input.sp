* kunra first stage into s1, s1 held at its operating point
.include operating.inc
.csparam supply={vdd}
.param vcm={vdd/2}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u

* inp through the source resistance, inn driven as the output drives it
* Vdiff moves inp up and inn down by the same amount, so the common-mode stays put
Vcm cm 0 {vcm}
Rsrc cm cmp 1k
Vdiff inp cmp dc 0 ac 0
Emirror mirror cm cmp inp 1
Vinn inn mirror dc 0 ac 0
xbias avdd 0 ibias ncas ntail pbias ptail pload vswn vswp ncc pcc pidle nstarve pstarve
+ kunra_bias
xinput avdd 0 inp inn ibias pbias ntail ptail vswn vswp dn1 dn2 dp1 dp2
+ sense_swn sense_swp 0 avdd 0 avdd 0 avdd 0 avdd kunra_input
xsumming avdd 0 ibias ncas dn1 dn2 dp1 dp2 s1 kunra_summing
Vs1 s1 0 {vs1} ac 0

* test currents into the summing stage at its input terminals
In1 0 dn1 dc 0 ac 0
In2 0 dn2 dc 0 ac 0
Ip1 0 dp1 dc 0 ac 0
Ip2 0 dp2 dc 0 ac 0

* switch paths sensed, copies off
Vswn avdd sense_swn 0
Vswp sense_swp 0 0

.control
set wr_vecnames
set wr_singlescale
save inp inn i(Vs1) i(Vinn) Vswn#branch Vswp#branch
let first = 0.05
let last = supply - 0.05

* gm over the common-mode sweep, 1 mV apart
alter Vdiff dc = 0.25m
dc Vcm $&first $&last 10m
let iplus = i(Vs1)
let iswn = i(Vswn)
let iswp = i(Vswp)
wrdata state_plus.txt iswn iswp
alter Vdiff dc = -0.25m
dc Vcm $&first $&last 10m
let gm = (i(Vs1) - dc1.iplus) / 1m
wrdata gm.txt gm
let iswn = i(Vswn)
let iswp = i(Vswp)
wrdata state_minus.txt iswn iswp
alter Vdiff dc = 0
setplot const

* the three common-modes of the loop bench
let points = vector(3)
let points[0] = first
let points[1] = supply/2
let points[2] = last
let k = 0
foreach point low mid high
  let level = points[k]
  alterparam vcm = $&level
  reset

  op
  let iswn = i(Vswn)
  let iswp = i(Vswp)
  wrdata state_{$point}.txt iswn iswp
  setplot const

  * admittance into s1 and into inn
  alter Vs1 ac = 1
  ac dec 1 1k 1meg
  let ys1 = -i(Vs1)
  wrdata ys1_{$point}.txt ys1
  setplot const
  alter Vs1 ac = 0
  alter Vinn ac = 1
  ac dec 1 1k 1meg
  let yinn = -i(Vinn)
  wrdata yinn_{$point}.txt yinn
  setplot const
  alter Vinn ac = 0

  * transadmittance of the whole first stage into s1
  alter Vdiff ac = 0.5
  ac dec 20 100k 100meg
  let gstage = -i(Vs1) / (v(inp) - v(inn))
  wrdata stage_{$point}.txt gstage
  setplot const
  alter Vdiff ac = 0

  * s1 current from the left inputs of the summing stage, which pass its mirror,
  * and from the right inputs, which do not
  alter In1 ac = 1
  alter Ip1 ac = 1
  ac dec 20 100k 100meg
  let imirror = -i(Vs1)
  wrdata mirror_{$point}.txt imirror
  setplot const
  alter In1 ac = 0
  alter Ip1 ac = 0
  alter In2 ac = 1
  alter Ip2 ac = 1
  ac dec 20 100k 100meg
  let idirect = -i(Vs1)
  wrdata direct_{$point}.txt idirect
  setplot const
  alter In2 ac = 0
  alter Ip2 ac = 0

  * s1 current against the input difference near zero
  dc Vdiff -10m 10m 0.1m
  let vid = v(inp) - v(inn)
  let is1 = i(Vs1)
  wrdata offset_{$point}.txt vid is1
  setplot const
  let k = k + 1
end
.endc
.end
