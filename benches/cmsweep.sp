* kunra gbw and phase margin over the input common-mode, switch currents
.include spice/kunra.spice
.csparam supply={vdd}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u

* switch paths, mirror outputs and one unit of each tail sensed, copies off
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
Vmn sense_mn 0 0
Vmp avdd sense_mp 0
Vtn sense_tn 0 0
Vtp avdd sense_tp 0
xdut avdd 0 ibias inp inn out sense_swn sense_swp sense_mn sense_mp sense_tn sense_tp 0 avdd 0 avdd
+ ncc pcc vswn vswp pidle nstarve pstarve kunra_core

* loop broken at inn: ebrk holds out at mid-supply, vstim carries the ac
Vcm cm 0 {vdd/2}
Rsrc cm inp 1k
Ebrk out brk vol='vdd/2 - v(cm)'
Vstim brk inn dc 0 ac 1
Cload out 0 2p

.control
set wr_vecnames
set wr_singlescale
save cm out inn Vswn#branch Vswp#branch Vmn#branch Vmp#branch Vtn#branch Vtp#branch
let first = 0.05
let last = supply - 0.05
let k = 0

* switch and pair currents; each pair carries its tail and mirror output less its switch
dc Vcm $&first $&last 10m
let iswn = i(Vswn)
let iswp = i(Vswp)
let itn = 10 * i(Vtn)
let itp = 10 * i(Vtp)
let inpair = itn + i(Vmn) - iswn
let ippair = itp + i(Vmp) - iswp
wrdata switch.txt iswn iswp itn itp inpair ippair
setplot const

* loop gain, 64 points, each with its switch state
while k < 64
  let level = first + (last - first) * k / 63
  alter Vcm dc = $&level

  op
  let iswn = i(Vswn)
  let iswp = i(Vswp)
  wrdata state_{$&k}.txt iswn iswp
  setplot const

  ac dec 20 1k 1g
  let t = -v(out)/v(inn)
  wrdata cm_{$&k}.txt t
  setplot const
  let k = k + 1
end
.endc
.end
