* kunra follower bandwidth at five input levels
.include spice/kunra.spice

.param vin={vdd/2}
.csparam supply={vdd}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u

* closed follower, switch paths sensed, copies off
Vin src 0 dc {vin} ac 1
Rsrc src inp 1k
Cload out 0 2p
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
xfollower avdd 0 ibias inp out out sense_swn sense_swp 0 avdd 0 avdd 0 avdd 0 avdd ncc pcc vswn vswp pidle nstarve pstarve kunra_core

.control
set wr_vecnames
set wr_singlescale
save out src Vswn#branch Vswp#branch
let levels = vector(5)
let levels[0] = 0.1
let levels[1] = 0.15
let levels[2] = supply/2
let levels[3] = supply - 0.15
let levels[4] = supply - 0.1
let k = 0
foreach point bottom low mid high top
  let level = levels[k]
  alterparam vin = $&level
  reset

  * switch state at the operating point that the ac run solves again
  op
  let iswn = i(Vswn)
  let iswp = i(Vswp)
  wrdata state_{$point}.txt iswn iswp
  setplot const

  ac dec 40 1k 1g
  let h = v(out)/v(src)
  wrdata follower_{$point}.txt h
  setplot const
  let k = k + 1
end
.endc
.end
