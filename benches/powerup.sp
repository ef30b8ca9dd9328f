* kunra follower start-up, avdd ramped in 10 us
.include spice/kunra.spice
.csparam supply={vdd}
.param level={vdd/2}

* supplies ramp together with the reference
Vdd avdd 0 PWL(0 0 10u {vdd})
Vdvdd dvdd 0 {dvdd}
Iref avdd ibias PWL(0 0 10u 10u)

* test port, held in normal mode
Ratest atest 0 1Meg
Vrst tm_rst_n 0 0
Vclk tm_clk 0 0
Vdin tm_din 0 0
Vupd tm_upd 0 0
Rdout tm_dout 0 1Meg

* unity-gain follower, input held
Vin src 0 {level}
Rsrc src inp 1k
Cload out 0 2p
xdut avdd 0 dvdd ibias inp out out atest tm_rst_n tm_clk tm_din tm_upd tm_dout kunra

.control
set wr_vecnames
set wr_singlescale
save src out avdd
let points = vector(3)
let points[0] = 0.05
let points[1] = supply/2
let points[2] = supply - 0.05
let k = 0
foreach point low mid high
  let value = points[k]
  alterparam level = $&value
  reset
  tran 20n 40u
  wrdata powerup_{$point}.txt v(avdd) v(src) v(out)
  setplot const
  let k = k + 1
end
.endc
.end
