* kunra_testmux
.subckt kunra_testmux avdd avss n_only n_only_b p_only p_only_b p_copy p_copy_b n_copy n_copy_b
+ vswn vswp gswn gswp ncc pcc gcn gcp nstarve pstarve

* single-pair requests
* each request takes a line and the other line's complement, so both lines high is normal mode
XR1 request_n_b n_only p_only_b avdd avss kunra_testmux_nand2
XR2 request_n request_n_b avdd avss kunra_testmux_inv
XR3 request_p_b p_only n_only_b avdd avss kunra_testmux_nand2
XR4 request_p request_p_b avdd avss kunra_testmux_inv

* switch gate transmission gates, one pair for each gate
* each is off while a request or a pull on its own gate is on
* 2 um each, sized for recharging a switch gate, as they carry no dc current
XT1 tgw_p request_n_b request_p_b hold_n_b force_p_b avdd avss kunra_testmux_nand4
XT2 tgw_n tgw_p avdd avss kunra_testmux_inv
XT3 tgw_off tgw_n avdd avss kunra_testmux_inv
XT4 tgv_p request_n_b request_p_b hold_p_b force_n_off avdd avss kunra_testmux_nand4
XT5 tgv_n tgv_p avdd avss kunra_testmux_inv
XT6 tgv_off tgv_n avdd avss kunra_testmux_inv
XMTN1 pull_w tgw_n vswn avss sg13_hv_nmos w=2u l=0.45u ng=1
XMTP1 pull_w tgw_p vswn avdd sg13_hv_pmos w=2u l=0.4u ng=1
XMTN2 pull_v tgv_n vswp avss sg13_hv_nmos w=2u l=0.45u ng=1
XMTP2 pull_v tgv_p vswp avdd sg13_hv_pmos w=2u l=0.4u ng=1

* every pull and transmission gate reaches a switch gate through about
* 300 kOhm, so the gate moves with a time constant of about 30 ns (gswn) and
* 60 ns (gswp) at tt, above the 10 ns of the 1:3 mirror's diode node: a gate
* that fell from its rail in a nanosecond pushed that node through MSWN's
* gate-drain charge and lifted the switch path by 0.44 uA (modes bench,
* 0.05 V, ff_cold); the gates carry no dc current, so the resistors drop
* nothing when settled
XRW pull_w gswn avss rhigh w=0.5u l=110u b=0
XRV pull_v gswp avss rhigh w=0.5u l=110u b=0

* n pair only, hold then force
* the hold (gswn to avss) sets once the gswn gates are open and the p force is
* off, and stays on until the n force has released
* small pulls, since a gate draws no dc current
XH1 hold_n_x request_n tgw_off force_p_b avdd avss kunra_testmux_nand3
XH2 hold_n hold_n_x force_n_off avdd avss kunra_testmux_nand2
XH3 hold_n_b hold_n avdd avss kunra_testmux_inv
XF1 force_n_x request_n hold_n tgv_off hold_p_b avdd avss kunra_testmux_nand4
XF2 force_n force_n_x avdd avss kunra_testmux_inv
XF3 force_n_off force_n avdd avss kunra_testmux_inv
XMHN pull_w hold_n avss avss sg13_hv_nmos w=1u l=0.45u ng=1

* the force is starved to about 0.15 of a tail unit, so gswp and tp fall over a
* few microseconds and the charge of tp never lifts the switch path past 1.1 Ib
XMFN pull_v force_n force_ns avss sg13_hv_nmos w=1u l=0.45u ng=1
XMFNL force_ns nstarve avss avss sg13_hv_nmos w=0.6u l=8u ng=1

* p pair only, hold then force
* each force waits for the hold of the other code on the same gate, so opposite
* pulls never meet on gswn or gswp, while the two holds may overlap
XH4 hold_p_x request_p tgv_off force_n_off avdd avss kunra_testmux_nand3
XH5 hold_p hold_p_x force_p_b avdd avss kunra_testmux_nand2
XH6 hold_p_b hold_p avdd avss kunra_testmux_inv
XH7 hold_p_on hold_p_b avdd avss kunra_testmux_inv
XF4 force_p_b request_p hold_p_on tgw_off hold_n_b avdd avss kunra_testmux_nand4
XMHP pull_v hold_p_b avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1

* starved the same way, for tn and the n switch path
XMFP pull_w force_p_b force_ps avdd sg13_hv_pmos w=2u l=0.4u ng=1
XMFPL force_ps pstarve avdd avdd sg13_hv_pmos w=1.8u l=8u ng=1

* p tail copy, gcp from pcc or avdd
* 1 um devices serve the few um2 of a copy cascode gate
XC1 pull_p_b p_copy_b copy_p_off avdd avss kunra_testmux_nand2
XC2 copy_p_p p_copy pull_p_b avdd avss kunra_testmux_nand2
XC3 copy_p_n copy_p_p avdd avss kunra_testmux_inv
XC4 copy_p_off copy_p_n avdd avss kunra_testmux_inv
XMCU gcp pull_p_b avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMCPN gcp copy_p_n pcc avss sg13_hv_nmos w=1u l=0.45u ng=1
XMCPP gcp copy_p_p pcc avdd sg13_hv_pmos w=1u l=0.4u ng=1

* n tail copy, gcn from ncc or avss
XC5 pull_n_b n_copy_b copy_n_off avdd avss kunra_testmux_nand2
XC6 pull_n pull_n_b avdd avss kunra_testmux_inv
XC7 pull_n_off pull_n avdd avss kunra_testmux_inv
XC8 copy_n_p n_copy pull_n_off avdd avss kunra_testmux_nand2
XC9 copy_n_n copy_n_p avdd avss kunra_testmux_inv
XC10 copy_n_off copy_n_n avdd avss kunra_testmux_inv
XMCD gcn pull_n avss avss sg13_hv_nmos w=1u l=0.45u ng=1
XMCNN gcn copy_n_n ncc avss sg13_hv_nmos w=1u l=0.45u ng=1
XMCNP gcn copy_n_p ncc avdd sg13_hv_pmos w=1u l=0.4u ng=1

* wire loads
XW1 gswn avss cparasitic c=10f
XW2 gswp avss cparasitic c=10f
XW3 gcn avss cparasitic c=10f
XW4 gcp avss cparasitic c=10f
XW5 tgw_n avss cparasitic c=3f
XW6 tgw_p avss cparasitic c=3f
XW7 tgv_n avss cparasitic c=3f
XW8 tgv_p avss cparasitic c=3f
.ends kunra_testmux

* gates, near the smallest hv devices, because each drives a few fF and no path is timed
* every node inside a series stack has a restorer to the far rail, gated by the
* input of the device below it: a node between two off devices is otherwise held
* only by leakage, about 1e-15 A at -20 C, and with nothing but rshunt on it
* Newton could not settle the operating point at ff_cold (design notes, section
* Operating point of the shipped netlist); the restorer is off whenever the
* device below conducts, so it draws no current in any state
.subckt kunra_testmux_inv y a avdd avss
XMP y a avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMN y a avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends kunra_testmux_inv

.subckt kunra_testmux_nand2 y a b avdd avss
XMP1 y a avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMP2 y b avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMN1 y a x avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN2 x b avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMR x b avdd avdd sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends kunra_testmux_nand2

.subckt kunra_testmux_nand3 y a b c avdd avss
XMP1 y a avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMP2 y b avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMP3 y c avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMN1 y a x1 avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN2 x1 b x2 avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN3 x2 c avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMR1 x1 b avdd avdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XMR2 x2 c avdd avdd sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends kunra_testmux_nand3

.subckt kunra_testmux_nand4 y a b c d avdd avss
XMP1 y a avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMP2 y b avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMP3 y c avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMP4 y d avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMN1 y a x1 avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN2 x1 b x2 avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN3 x2 c x3 avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN4 x3 d avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMR1 x1 b avdd avdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XMR2 x2 c avdd avdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XMR3 x3 d avdd avdd sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends kunra_testmux_nand4
