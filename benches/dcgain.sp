* kunra dc open-loop gain over the input common-mode, output at mid-supply
.include spice/kunra.spice
.csparam supply={vdd}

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

* loop broken at inn: ebrk holds out at mid-supply, vstim carries the ac
Vcm cm 0 {vdd/2}
Rsrc cm inp 1k
Ebrk out brk vol='vdd/2 - v(cm)'
Vstim brk inn dc 0 ac 1
Cload out 0 2p
xdut avdd 0 dvdd ibias inp inn out atest tm_rst_n tm_clk tm_din tm_upd tm_dout kunra

.control
set wr_vecnames
set wr_singlescale
save out inn
let first = 0.1
let last = supply - 0.1
let k = 0
while k < 32
  let level = first + (last - first) * k / 31
  alter Vcm dc = $&level
  ac dec 5 10m 1
  let t = -v(out)/v(inn)
  wrdata gain_{$&k}.txt t
  setplot const
  let k = k + 1
end
.endc
.end
