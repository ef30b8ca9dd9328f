* kunra loop gain at three input common-modes
.include spice/kunra.spice

.param vcm={vdd/2}
.csparam supply={vdd}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u

* switch paths sensed, copies off
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
xdut avdd 0 ibias inp inn out sense_swn sense_swp 0 avdd 0 avdd 0 avdd 0 avdd ncc pcc vswn vswp pidle nstarve pstarve kunra_core

* loop broken at inn, output held at mid-supply
Vcm cm 0 {vcm}
Rsrc cm inp 1k
Vbrk out inn dc {vdd/2-vcm} ac 1
Cload out 0 2p

.control
set wr_vecnames
set wr_singlescale
save out inn Vswn#branch Vswp#branch
let points = vector(3)
let points[0] = 0.05
let points[1] = supply/2
let points[2] = supply - 0.05
let k = 0
foreach point low mid high
  let level = points[k]
  alterparam vcm = $&level
  reset

  * switch state at the operating point the ac run solves again
  op
  let iswn = i(Vswn)
  let iswp = i(Vswp)
  wrdata state_{$point}.txt iswn iswp
  let gm_rz = @n.xdut.xoutput.xmo1.nsg13_hv_nmos[gm] * @n.xdut.xoutput.xrz.nr1[r0]
  echo gm_rz_{$point} = $&gm_rz
  setplot const

  ac dec 40 1k 1g
  let t = -v(out)/v(inn)
  wrdata loop_{$point}.txt t
  setplot const
  let k = k + 1
end
.endc
.end
