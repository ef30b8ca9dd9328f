* kunra switch currents over the common-mode, switch references moved 50 mV inward
.include spice/kunra.spice
.csparam supply={vdd}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd ibias 10u

* amplifier built from its blocks, both references shifted toward mid-supply
xbias avdd 0 ibias ncas ntail pbias ptail pload vswnb vswpb kunra_bias
Vshiftn vswn vswnb dc 0.05
Vshiftp vswpb vswp dc 0.05
xinput avdd 0 inp inn ibias pbias ntail ptail vswn vswp dn1 dn2 dp1 dp2 kunra_input
xsumming avdd 0 ibias ncas dn1 dn2 dp1 dp2 s1 kunra_summing
xoutput avdd 0 s1 out pload kunra_output

* loop broken at inn, output at mid-supply
Vcm cm 0 {vdd/2}
Rsrc cm inp 1k
Ebrk out inn vol='vdd/2 - v(cm)'
Cload out 0 2p

.control
set wr_vecnames
set wr_singlescale
let first = 0.05
let last = supply - 0.05
save cm @n.xinput.xmswn.nsg13_hv_nmos[ids] @n.xinput.xmswp.nsg13_hv_pmos[ids]
save @n.xinput.xmtn0.nsg13_hv_nmos[ids] @n.xinput.xmtp0.nsg13_hv_pmos[ids]
save @n.xinput.xmn1.nsg13_hv_nmos[ids] @n.xinput.xmn2.nsg13_hv_nmos[ids]
save @n.xinput.xmp1.nsg13_hv_pmos[ids] @n.xinput.xmp2.nsg13_hv_pmos[ids]
dc Vcm $&first $&last 10m
let iswn = abs(@n.xinput.xmswn.nsg13_hv_nmos[ids])
let iswp = abs(@n.xinput.xmswp.nsg13_hv_pmos[ids])
let itn = 10 * abs(@n.xinput.xmtn0.nsg13_hv_nmos[ids])
let itp = 10 * abs(@n.xinput.xmtp0.nsg13_hv_pmos[ids])
let inpair = abs(@n.xinput.xmn1.nsg13_hv_nmos[ids]) + abs(@n.xinput.xmn2.nsg13_hv_nmos[ids])
let ippair = abs(@n.xinput.xmp1.nsg13_hv_pmos[ids]) + abs(@n.xinput.xmp2.nsg13_hv_pmos[ids])
wrdata switch.txt iswn iswp itn itp inpair ippair
.endc
.end
