* kunra_bias
.subckt kunra_bias avdd avss ibias ncas ntail pbias ptail pload vswn vswp ncc pcc
+ pidle nstarve pstarve

* reference, cascoded diode (ibias is the nbias net)
XMR0 rc ibias avss avss sg13_hv_nmos w=10.3u l=12u ng=1
XMR1 ibias ncas rc avss sg13_hv_nmos w=10u l=1u ng=1

* nmos cascode gate from a weak diode, holds MB1 and MB2 just above vdsat
XMPC ncas pbias avdd avdd sg13_hv_pmos w=8u l=2u ng=1
XMNC ncas ncas avss avss sg13_hv_nmos w=2u l=14u ng=1

* pmos source gate
* no cascode on this sink: with one, ncas at 0 V would hold every branch at zero current
XMB0 pbias ibias avss avss sg13_hv_nmos w=10.3u l=12u ng=1
XMP0 pbias pbias avdd avdd sg13_hv_pmos w=16u l=2u ng=1

* tail gates, five tail units at 5 uA each side
XMTS ntail pbias avdd avdd sg13_hv_pmos w=8u l=2u ng=1
XMTN ntail ntail avss avss sg13_hv_nmos w=10u l=4u ng=5
XMB2 pt0 ibias avss avss sg13_hv_nmos w=5.15u l=12u ng=1
XMB3 ptail ncas pt0 avss sg13_hv_nmos w=10u l=1u ng=1
XMTP ptail ptail avdd avdd sg13_hv_pmos w=30u l=4u ng=5

* output load gate, 1:20 to MO2
XMB4 pl0 ibias avss avss sg13_hv_nmos w=5.15u l=12u ng=1
XMB5 pload ncas pl0 avss sg13_hv_nmos w=10u l=1u ng=1
XMPL pload pload avdd avdd sg13_hv_pmos w=8u l=1u ng=1

* n switch reference: switch replica at Ib on eleven tail units
* eleven units fed with ten units' current sit just inside triode, so the
* drop below the replica tracks vdsat(tail); the resistor adds the margin
XMSS vswn pbias avdd avdd sg13_hv_pmos w=16u l=2u ng=1
XMSR vswn vswn xsn avss sg13_hv_nmos w=20u l=2u ng=2
XRSN xsn ysn avss rppd w=1u l=19u b=0
XMSN ysn ntail avss avss sg13_hv_nmos w=22u l=4u ng=11

* p switch reference, mirror image referred to avdd
XMB6 sp0 ibias avss avss sg13_hv_nmos w=10.3u l=12u ng=1
XMB7 vswp ncas sp0 avss sg13_hv_nmos w=10u l=1u ng=1
XMSQ vswp vswp xsp avdd sg13_hv_pmos w=40u l=2u ng=4
XRSP ysp xsp avss rppd w=1u l=19u b=0
XMSP ysp ptail avdd avdd sg13_hv_pmos w=66u l=4u ng=11

* n copy cascode gate, replica of the copy stack
* 1.1 tail units fed one unit's current sit just inside triode and track
* vdsat(tail), and the cascode replica at twelve times the density of XMCN
* adds about 0.15 V, which holds the copy unit near 0.36 V and keeps XMCN
* saturated down to a pin at 0.3 V
XMCS ncc pbias avdd avdd sg13_hv_pmos w=1.6u l=2u ng=1
XMCD ncc ncc xcn avss sg13_hv_nmos w=1u l=3u ng=1
XMNR xcn ntail avss avss sg13_hv_nmos w=2.2u l=4u ng=1

* p copy cascode gate, mirror image referred to avdd
* the cascode replica at eight times the density of XMCP leaves the copy unit
* 0.23 V to 0.30 V, and XMCP at least 0.2 V with the pin at 2.5 V at 3.0 V
* XMB8 is 1.15 um wide to sink one p tail unit's current (0.98 uA), because a
* 1.03 um sink loses about 12 % to the narrow-width effect
XMB8 pc0 ibias avss avss sg13_hv_nmos w=1.15u l=12u ng=1
XMB9 pcc ncas pc0 avss sg13_hv_nmos w=2u l=1u ng=1
XMPD pcc pcc xcp avdd sg13_hv_pmos w=3u l=2u ng=1
XMPR xcp ptail avdd avdd sg13_hv_pmos w=6.6u l=4u ng=1

* logic bias, one unit each, apart from the lines of the core
* the shifters' rest pull-ups and the mux's starved forces hung on pbias, ntail
* and ptail before; with the pull-ups on pbias the operating point of the
* shipped netlist failed at ff_cold (design notes, section Operating point of
* the shipped netlist), and every force that started or ended kicked the tail
* lines of the input stage
* each diode runs at the current density of the line it replaces, so the
* devices that it feeds keep their currents
XMB10 pi0 ibias avss avss sg13_hv_nmos w=1.15u l=12u ng=1
XMB11 pidle ncas pi0 avss sg13_hv_nmos w=2u l=1u ng=1
XMPI pidle pidle avdd avdd sg13_hv_pmos w=1.6u l=2u ng=1
XMSF nstarve pbias avdd avdd sg13_hv_pmos w=1.6u l=2u ng=1
XMNF nstarve nstarve avss avss sg13_hv_nmos w=2u l=4u ng=1
XMB12 ps0 ibias avss avss sg13_hv_nmos w=1.15u l=12u ng=1
XMB13 pstarve ncas ps0 avss sg13_hv_nmos w=2u l=1u ng=1
XMPF pstarve pstarve avdd avdd sg13_hv_pmos w=6u l=4u ng=1

* wire loads
XW1 ibias avss cparasitic c=10f
XW2 ncas avss cparasitic c=20f
XW3 pbias avss cparasitic c=20f
XW4 ntail avss cparasitic c=10f
XW5 ptail avss cparasitic c=10f
XW6 pload avss cparasitic c=10f
XW7 vswn avss cparasitic c=10f
XW8 vswp avss cparasitic c=10f
XW9 ncc avss cparasitic c=5f
XW10 pcc avss cparasitic c=5f
XW11 pidle avss cparasitic c=5f
XW12 nstarve avss cparasitic c=5f
XW13 pstarve avss cparasitic c=5f
.ends kunra_bias
