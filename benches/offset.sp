* kunra input offset at three common-modes, output at mid-supply
.include spice/kunra.spice
.csparam supply={vdd}
.param vcm={vdd/2}

* supplies and reference
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd ibias 10u

* test port, held in normal mode
Ratest atest 0 1Meg
Vrst tm_rst_n 0 0
Vclk tm_clk 0 0
Vdin tm_din 0 0
Vupd tm_upd 0 0
Rdout tm_dout 0 1Meg

* loop broken at inn, closed at dc with the output at mid-supply
Vcm cm 0 {vcm}
Rsrc cm inp 1k
Vbrk out inn dc {vdd/2-vcm}
Cload out 0 2p
xdut avdd 0 dvdd ibias inp inn out atest tm_rst_n tm_clk tm_din tm_upd tm_dout kunra

.control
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
  setplot const
  let k = k + 1
end
.endc
.end
