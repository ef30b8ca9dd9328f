* kunra follower noise at three input common-modes
.include spice/kunra.spice

.param vcm={vdd/2}
.csparam supply={vdd}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u

* follower; the source resistor is kept silent so the figure is the amplifier's own
Vin src 0 dc {vcm} ac 1
Rsrc src inp 1k noisy=0
Cload out 0 2p
Vswn avdd sense_swn 0
Vswp sense_swp 0 0
xdut avdd 0 ibias inp out out sense_swn sense_swp 0 avdd 0 avdd 0 avdd 0 avdd ncc pcc vswn vswp pidle nstarve pstarve kunra_core

.control
set wr_vecnames
set wr_singlescale
let points = vector(3)
let points[0] = 0.05
let points[1] = supply/2
let points[2] = supply - 0.05
let k = 0
foreach point low mid high
  let level = points[k]
  alterparam vcm = $&level
  reset
  noise v(out) Vin dec 20 1 100meg
  let total = onoise_total * 1e6
  echo onoise_total_{$point}_uv = $&total

  * each run adds a spectrum plot and then a totals plot
  setplot previous
  wrdata noise_{$point}.txt inoise_spectrum onoise_spectrum
  setplot const
  let k = k + 1
end
.endc
.end
