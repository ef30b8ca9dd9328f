* kunra_levelshift
.subckt kunra_levelshift avdd avss pidle in in_b out out_b

* input pair, driven from dvdd
XMNA set_b in avss avss sg13_hv_nmos w=3u l=0.45u ng=1
XMNB clear_b in_b avss avss sg13_hv_nmos w=3u l=0.45u ng=1

* cross-coupled loads
* narrow and long, so an input at 1.08 V sinks about four times the load current
* at mid-swing (ss, -20 C, avdd 3.6 V)
* XMPA is the stronger load with the smaller gate, and XMPB's larger gate sits on
* set_b, so set_b follows avdd up while avdd ramps with both inputs low
XMPA set_b clear_b avdd avdd sg13_hv_pmos w=0.3u l=1.5u ng=1
XMPB clear_b set_b avdd avdd sg13_hv_pmos w=0.3u l=3u ng=1

* rest bias, set_b tied up and clear_b down while avdd ramps
XCA set_b avdd cap_cmim w=3.6u l=3.6u
XCB clear_b avss cap_cmim w=3.6u l=3.6u

* rest keeper
* with dvdd absent nothing else holds clear_b low
* it turns off as set_b falls, so the active state draws no current
XMK clear_b set_b avss avss sg13_hv_nmos w=0.3u l=1u ng=1

* dvdd absent
* the latch holds its state when dvdd drops with a line high, so idle rises once both
* inputs are low and clears it; the pull-up costs about 20 nA while dvdd is present
XMI1 idle in avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMI2 idle in_b avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMIL idle pidle avdd avdd sg13_hv_pmos w=0.4u l=25u ng=1
XMR clear_b idle avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1

* outputs, never both high
XNO1 out set_b out_b avdd avss kunra_levelshift_nor
XNO2 out_b clear_b out avdd avss kunra_levelshift_nor

* wire loads
XW1 set_b avss cparasitic c=2f
XW2 clear_b avss cparasitic c=2f
XW5 idle avss cparasitic c=2f
XW3 out avss cparasitic c=5f
XW4 out_b avss cparasitic c=5f
.ends kunra_levelshift

* the stack node has a restorer to avss, as the gates of the mux have, gated by
* the input of the rail-side pmos, so it conducts only while XMP1 is off
.subckt kunra_levelshift_nor y a b avdd avss
XMP1 x a avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMP2 y b x avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMN1 y a avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN2 y b avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMR x a avss avss sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends kunra_levelshift_nor
