* kunra input offset at three common-modes, output at mid-supply
.include spice/kunra.spice
.csparam supply={vdd}
.param vcm={vdd/2}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u

* switch paths sensed, copies off
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
xdut avdd 0 ibias inp inn out sense_swn sense_swp 0 avdd 0 avdd 0 avdd 0 avdd ncc pcc kunra_core

* loop broken at inn, closed at dc with the output at mid-supply
Vcm cm 0 {vcm}
Rsrc cm inp 1k
Vbrk out inn dc {vdd/2-vcm}
Cload out 0 2p

.control
set wr_vecnames
set wr_singlescale
let points = vector(3)
let points[0] = 0.1
let points[1] = supply/2
let points[2] = supply - 0.1
let k = 0
foreach point low mid high
  let level = points[k]
  alterparam vcm = $&level
  reset
  op
  let vos = (v(inn) - v(inp)) * 1000
  echo vos_{$point}_mv = $&vos
  let iswn = i(Vswn)
  let iswp = i(Vswp)
  wrdata state_{$point}.txt iswn iswp
  setplot const
  let k = k + 1
end
.endc
.end
