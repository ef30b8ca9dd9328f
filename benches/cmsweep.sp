* kunra gbw and phase margin over the input common-mode, switch currents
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
let first = 0.05
let last = supply - 0.05
let k = 0

* switch and pair currents
save cm @n.xdut.xinput.xmswn.nsg13_hv_nmos[ids] @n.xdut.xinput.xmswp.nsg13_hv_pmos[ids]
save @n.xdut.xinput.xmtn0.nsg13_hv_nmos[ids] @n.xdut.xinput.xmtp0.nsg13_hv_pmos[ids]
save @n.xdut.xinput.xmn1.nsg13_hv_nmos[ids] @n.xdut.xinput.xmn2.nsg13_hv_nmos[ids]
save @n.xdut.xinput.xmp1.nsg13_hv_pmos[ids] @n.xdut.xinput.xmp2.nsg13_hv_pmos[ids]
dc Vcm $&first $&last 10m
let iswn = abs(@n.xdut.xinput.xmswn.nsg13_hv_nmos[ids])
let iswp = abs(@n.xdut.xinput.xmswp.nsg13_hv_pmos[ids])
let itn = 10 * abs(@n.xdut.xinput.xmtn0.nsg13_hv_nmos[ids])
let itp = 10 * abs(@n.xdut.xinput.xmtp0.nsg13_hv_pmos[ids])
let inpair = abs(@n.xdut.xinput.xmn1.nsg13_hv_nmos[ids]) + abs(@n.xdut.xinput.xmn2.nsg13_hv_nmos[ids])
let ippair = abs(@n.xdut.xinput.xmp1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xinput.xmp2.nsg13_hv_pmos[ids])
wrdata switch.txt iswn iswp itn itp inpair ippair

* loop gain, 64 points
save out inn
setplot const
while k < 64
  let level = first + (last - first) * k / 63
  alter Vcm dc = $&level
  ac dec 20 1k 1g
  let t = -v(out)/v(inn)
  wrdata cm_{$&k}.txt t
  setplot const
  let k = k + 1
end
.endc
.end
