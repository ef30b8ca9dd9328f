* kunra_testmux
* four pulls on the switch references themselves, no device between a reference
* and its switch gates: each reference is fed by a current source on one side
* and capped by its eleven-unit replica on the other, so a pull never carries
* more than about 1.1 Ib
* 001 (n pair only): hold vswn to avss (MSWN off), then force vswp toward avss
* 010 (p pair only): hold vswp to avdd (MSWP off), then force vswn toward avdd
* a hold wins over its reference branch outright; a force is one to two tail
* units, just above the branch's spare current, so the forced gate walks over
* microseconds and stops short of its rail
.subckt kunra_testmux avdd avss n_only n_only_b p_only p_only_b p_copy p_copy_b n_copy n_copy_b
+ vswn vswp ncc pcc gcn gcp nstarve pstarve

* single-pair requests
* each request takes a line and the other line's complement, so both lines high is normal mode
XR1 rn_b n_only p_only_b avdd avss kunra_testmux_nand2
XR2 rn rn_b avdd avss kunra_testmux_inv
XR3 rp_b p_only n_only_b avdd avss kunra_testmux_nand2
XR4 rp rp_b avdd avss kunra_testmux_inv

* hold of vswn, state ln
* set by the n request while the p request is off (interlock on vswn: the p
* force needs rp), reset once the n request is gone and vswp is back: the
* reset sink of one unit fights the sense device on vswp, which the state
* itself enables, so the state snaps low once the sense carries less than
* the sink and then draws nothing
* the p-request device sits on the rail side, so its restorer can only pull ln
* low while rn is off
XMLN1 ln1 rp avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMLN2 ln rn_b ln1 avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMLNR ln1 rp avss avss sg13_hv_nmos w=0.3u l=0.45u ng=1
* reset sink, one tail unit as the nstarve diode XMNF
XMLN3 ln rn_b ln3 avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMLN4 ln3 nstarve avss avss sg13_hv_nmos w=2u l=4u ng=1
* sense of vswp, enabled while the state is set
* 1/6 at the normal vswp carries about half the sink's unit, because vswp sits a
* replica's vsg plus the drop of MSP below avdd at every corner; it carries the
* unit about 0.3 V below the normal level, and several units while vswp is forced
XMSE1 se1 ln_b avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMSE2 ln vswp se1 avdd sg13_hv_pmos w=1u l=6u ng=1
XMSER se1 ln_b avss avss sg13_hv_nmos w=0.3u l=0.45u ng=1
XLN1 ln_b ln avdd avss kunra_testmux_inv

* hold gate hn, driven both ways through starved devices of about 60 nA, so
* the hold's current grows and fades over a few hundred nanoseconds: a hold
* switched in a nanosecond moved vswn by up to 3 V at once and kicked the
* switch path through MSWN's gate-drain charge (12.6 uA at 0.05 V, ff_cold),
* and one released at once brought the held reference back in 60 ns
XMHN1 hn ln_b hn1 avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMHN4 hn1 pstarve avdd avdd sg13_hv_pmos w=0.5u l=6u ng=1
XMHN2 hn ln_b hn2 avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMHN3 hn2 nstarve avss avss sg13_hv_nmos w=0.5u l=16u ng=1
* a diode of 1/100 of the hold takes hn fast through the range where the hold
* carries far more than Ib, and fades as the hold nears Ib: on the starved
* device alone hn spent about 2.5 us there at ff_cold, and the code that
* follows was still moving 5 us after the change
XMHN5 hn hn hn5 avss sg13_hv_nmos w=0.3u l=20u ng=1
XMHN6 hn5 ln_b avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
* the hold: sinks MSS's Ib with vswn within about 30 mV of avss, and carries
* well over 1.2 Ib (2/4 left vswn at 67 mV at tt)
XMHN vswn hn avss avss sg13_hv_nmos w=3u l=2u ng=1

* hold_n counted off once hn is below about 0.8 V, where the hold carries a
* small share of Ib: a weak pull-up against a strong pull-down puts the
* threshold near the nmos threshold
XDN1 dn hn avdd avdd sg13_hv_pmos w=0.3u l=8u ng=1
XDN2 dn hn avss avss sg13_hv_nmos w=2u l=0.45u ng=1
XDN3 n_held dn avdd avss kunra_testmux_inv
* hold_n counted on once hn passes about half avdd, where the hold carries
* several Ib: the n force waits for it, as a force that waited only for the
* detector above started with hn below 20 % of avdd at tt and ff_cold
XDN4 hn_b hn avdd avss kunra_testmux_inv
XDN5 n_on hn_b avdd avss kunra_testmux_inv

* force of vswp toward avss, one tail unit, while the n request, the n hold
* (n_on) and the p hold's absence (p_free) all stand
* the unit sits on the reference and the request next to it, so the force ends
* at the device beside vswp and no restorer above reaches the reference: with
* the request at the rail side, its restorer sank current from the forced
* reference through the unit as the force ended
XMFN1 vswp nstarve fn1 avss sg13_hv_nmos w=2u l=4u ng=1
XMFN4 fn1 rn fn3 avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMFN2 fn3 n_on fn2 avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMFN3 fn2 p_free avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMFNR1 fn2 p_free avdd avdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XMFNR2 fn3 n_on avdd avdd sg13_hv_pmos w=0.3u l=0.4u ng=1

* hold of vswp, state lp_b (low: set), the mirror image of the n side
XMLP1 lp1 rn_b avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMLP2 lp_b rp lp1 avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMLPR lp1 rn_b avdd avdd sg13_hv_pmos w=0.3u l=0.4u ng=1
* reset source, one tail unit as the pstarve diode XMPF
XMLP3 lp_b rp lp3 avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMLP4 lp3 pstarve avdd avdd sg13_hv_pmos w=6u l=4u ng=1
* sense of vswn, enabled while the state is set
* 1/16 at the normal vswn carries about half the unit, because vswn sits a
* replica's vgs plus the drop of MSN above avss at every corner; it carries the
* unit about 0.3 V above the normal level, and several units while vswn is forced
XMSF1 sf1 lp avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMSF2 lp_b vswn sf1 avss sg13_hv_nmos w=0.5u l=8u ng=1
XMSFR sf1 lp avdd avdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XLP1 lp lp_b avdd avss kunra_testmux_inv

* hold gate hp_b, driven both ways through starved devices of about 60 nA, as hn
XMHP1 hp_b lp hp1 avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMHP4 hp1 nstarve avss avss sg13_hv_nmos w=0.5u l=16u ng=1
XMHP2 hp_b lp hp2 avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMHP3 hp2 pstarve avdd avdd sg13_hv_pmos w=0.5u l=6u ng=1
* a diode of 1/100 of the hold, as on hn
XMHP5 hp_b hp_b hp5 avdd sg13_hv_pmos w=0.3u l=5u ng=1
XMHP6 hp5 lp avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
* the hold: sources MB7's Ib with vswp within about 30 mV of avdd, and well
* over 1.2 Ib (4/2 left vswp 59 mV below avdd at tt)
XMHP vswp hp_b avdd avdd sg13_hv_pmos w=6u l=1u ng=1

* hold_p counted off once hp_b is within about 0.9 V of avdd, as hn
XDP1 dp hp_b avdd avdd sg13_hv_pmos w=8u l=0.4u ng=1
XDP2 dp hp_b avss avss sg13_hv_nmos w=0.3u l=24u ng=1
XDP3 p_free dp avdd avss kunra_testmux_inv
* hold_p counted on once hp_b falls past about half avdd, as hn
XDP4 hp_x hp_b avdd avss kunra_testmux_inv
XDP5 p_on_b hp_x avdd avss kunra_testmux_inv

* force of vswn toward avdd, two tail units, while the p request, the p hold
* (p_on_b low) and the n hold's absence (n_held low) all stand, ordered as the
* n force
XMFP1 vswn pstarve fp1 avdd sg13_hv_pmos w=12u l=4u ng=2
XMFP4 fp1 rp_b fp3 avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMFP3 fp3 n_held fp2 avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMFP2 fp2 p_on_b avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMFPR1 fp2 p_on_b avss avss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMFPR2 fp3 n_held avss avss sg13_hv_nmos w=0.3u l=0.45u ng=1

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
XW1 gcn avss cparasitic c=10f
XW2 gcp avss cparasitic c=10f
XW3 hn avss cparasitic c=3f
XW4 hp_b avss cparasitic c=3f
XW5 ln avss cparasitic c=2f
XW6 lp_b avss cparasitic c=2f
.ends kunra_testmux

* gates, near the smallest hv devices, because each drives a few fF and no path is timed
* every node inside a series stack has a restorer to the far rail, gated by the
* input of the device on its rail side: a node between two off devices is
* otherwise held only by leakage, about 1e-15 A at -20 C; the restorer is off
* whenever that device conducts, so it draws no current in any state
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
