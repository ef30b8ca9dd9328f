* kunra model loop gain at three input common-modes
.include model.inc
.param vcm={vdd/2}
.csparam supply={vdd}

* supply
Vdd avdd 0 {vdd}

* loop broken at inn, output held at mid-supply, as in the transistor loop bench
Vcm cm 0 {vcm}
Rsrc cm inp 1k
Vbrk out inn dc {vdd/2-vcm} ac 1
Cload out 0 2p
Namplifier inp inn out avdd 0 kunra_corner

.control
set wr_vecnames
set wr_singlescale
save out inn
let points = vector(3)
let points[0] = 0.05
let points[1] = supply/2
let points[2] = supply - 0.05
let k = 0
foreach point low mid high
  let level = points[k]
  alterparam vcm = $&level
  reset
  op
  setplot const
  ac dec 40 1k 1g
  let t = -v(out)/v(inn)
  wrdata loop_{$point}.txt t
  setplot const
  let k = k + 1
end
.endc
.end
