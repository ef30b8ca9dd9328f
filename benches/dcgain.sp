* kunra dc open-loop gain over the input common-mode, output at mid-supply
.include spice/kunra.spice
.csparam supply={vdd}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u

* switch paths sensed, copies off
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
xdut avdd 0 ibias inp inn out sense_swn sense_swp 0 avdd 0 avdd 0 avdd 0 avdd ncc pcc vswn vswp pidle nstarve pstarve kunra_core

* loop broken at inn: ebrk holds out at mid-supply, vstim carries the ac
Vcm cm 0 {vdd/2}
Rsrc cm inp 1k
Ebrk out brk vol='vdd/2 - v(cm)'
Vstim brk inn dc 0 ac 1
Cload out 0 2p

.control
set wr_vecnames
set wr_singlescale
save out inn Vswn#branch Vswp#branch
let first = 0.1
let last = supply - 0.1
let k = 0
while k < 32
  let level = first + (last - first) * k / 31
  alter Vcm dc = $&level

  op
  let iswn = i(Vswn)
  let iswp = i(Vswp)
  wrdata state_{$&k}.txt iswn iswp
  setplot const

  ac dec 5 10m 1
  let t = -v(out)/v(inn)
  wrdata gain_{$&k}.txt t
  setplot const
  let k = k + 1
end
.endc
.end
