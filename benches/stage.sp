* kunra summing mirror pole at its lowest current, against the highest unity-gain frequency
.include spice/kunra.spice
.csparam supply={vdd}
.param vcm={vdd/2}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u
Iref2 avdd ibias2 10u

* first stage alone, s1 held near vgs(MO1) to read its output current
Vcm cm 0 {vdd/2}
Rinp cm inp2 1k
Rinn cm inn2 1k
xbias avdd 0 ibias2 ncas2 ntail2 pbias2 ptail2 pload2 vswn2 vswp2 ncc2 pcc2 kunra_bias
xinput avdd 0 inp2 inn2 ibias2 pbias2 ntail2 ptail2 vswn2 vswp2 dn1 dn2 dp1 dp2
+ sense_swn2 sense_swp2 0 avdd 0 avdd 0 avdd 0 avdd kunra_input
xsumming avdd 0 ibias2 ncas2 dn1 dn2 dp1 dp2 s1 kunra_summing
Vs1 s1 0 0.85
Iinj dn1 0 dc 0 ac 0
Vswn2 avdd sense_swn2 0
Vswp2 sense_swp2 0 0

* whole amplifier, loop broken at inn
Vcma cma 0 {vcm}
Rsrc cma inp 1k
Vbrk out inn dc {vdd/2-vcm} ac 1
Cload out 0 2p
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
xdut avdd 0 ibias inp inn out sense_swn sense_swp 0 avdd 0 avdd 0 avdd 0 avdd ncc pcc kunra_core

.control
set wr_vecnames
set wr_singlescale
save cm out inn i(Vs1) Vswn#branch Vswp#branch Vswn2#branch Vswp2#branch
let first = 0.05
let last = supply - 0.05
let points = vector(3)
let points[0] = first
let points[1] = supply/2
let points[2] = last
let k = 0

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

* highest unity-gain frequency of the whole amplifier
alter Iinj ac = 0
setplot const
foreach point low mid high
  let level = points[k]
  alterparam vcm = $&level
  reset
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
