* kunra summing mirror pole at its lowest current, against the highest unity-gain frequency
.include spice/kunra.spice
.csparam supply={vdd}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u
Iref2 avdd ibias2 10u

* first stage alone, s1 held near vgs(MO1) to read its output current
Vcm cm 0 {vdd/2}
Vdiff cm cmp dc 0
Rinp cmp inp2 1k
Rinn cm inn2 1k
xbias avdd 0 ibias2 ncas2 ntail2 pbias2 ptail2 pload2 vswn2 vswp2 ncc2 pcc2 pidle2 nstarve2 pstarve2
+ kunra_bias
xinput avdd 0 inp2 inn2 ibias2 pbias2 ntail2 ptail2 vswn2 vswp2 dn1 dn2 dp1 dp2
+ sense_swn2 sense_swp2 0 avdd 0 avdd 0 avdd 0 avdd kunra_input
xsumming avdd 0 ibias2 ncas2 dn1 dn2 dp1 dp2 s1 kunra_summing
Vs1 s1 0 0.85
Iinj dn1 0 dc 0 ac 0
Vswn2 avdd sense_swn2 0
Vswp2 sense_swp2 0 0

* whole amplifier, loop broken at inn
Vcma cma 0 {vdd/2}
Rsrc cma inp 1k
Vbrk out inn dc 0 ac 1
Cload out 0 2p
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
xdut avdd 0 ibias inp inn out sense_swn sense_swp 0 avdd 0 avdd 0 avdd 0 avdd ncc pcc vswn vswp pidle nstarve pstarve kunra_core

.control
set wr_vecnames
set wr_singlescale
save cm out inn i(Vs1) Vswn#branch Vswp#branch Vswn2#branch Vswp2#branch
let first = 0.05
let last = supply - 0.05

* mirror pole at the bottom rail, where the mirror carries least
alter Vcm dc = $&first
op
let iswn = i(Vswn2)
let iswp = i(Vswp2)
wrdata state_mirror.txt iswn iswp
setplot const
alter Iinj ac = 1
ac dec 40 1k 10g
let h = i(Vs1)
wrdata mirror.txt h
alter Iinj ac = 0
setplot const

* first-stage gm over the common-mode, from two sweeps 1 mV apart
alter Vdiff dc = 0.5m
dc Vcm $&first $&last 20m
let iplus = i(Vs1)
let iswn = i(Vswn2)
let iswp = i(Vswp2)
wrdata state_plus.txt iswn iswp
alter Vdiff dc = -0.5m
dc Vcm $&first $&last 20m
let gm = abs(dc1.iplus - i(Vs1)) / 1m
let level = v(cm)
let iswn = i(Vswn2)
let iswp = i(Vswp2)
wrdata state_minus.txt iswn iswp

* the highest gm of each half of the sweep, where a switch hands over
let count = length(gm)
let half = floor(count / 2)
let peak_low = 0
let peak_high = half
let k = 0
while k < count
  if k < half
    if gm[k] > gm[peak_low]
      let peak_low = k
    end
  else
    if gm[k] > gm[peak_high]
      let peak_high = k
    end
  end
  let k = k + 1
end
let nswitch = level[peak_low]
let pswitch = level[peak_high]
echo gm_peak_low_v = $&nswitch
echo gm_peak_high_v = $&pswitch
setplot const

let points = vector(5)
let points[0] = first
let points[1] = dc2.nswitch
let points[2] = supply/2
let points[3] = dc2.pswitch
let points[4] = last

* unity-gain frequency of the whole amplifier at the rails, the middle and both peaks
let k = 0
foreach point low nswitch mid pswitch high
  let level = points[k]
  let offset = supply/2 - level
  alter Vcma dc = $&level
  alter Vbrk dc = $&offset
  op
  let iswn = i(Vswn)
  let iswp = i(Vswp)
  wrdata state_{$point}.txt iswn iswp
  setplot const
  ac dec 40 1k 1g
  let t = -v(out)/v(inn)
  wrdata loop_{$point}.txt t
  setplot const
  let k = k + 1
end
.endc
.end
