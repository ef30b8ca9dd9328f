* cells as signoff writes them, output stage with a continuation line
.subckt kunra_summing avdd avss ibias ncas dn1 dn2 dp1 dp2 s1
XRS1 avdd t1 avss rppd w=2u l=69u b=0
.ends kunra_summing

.subckt kunra_output avdd avss s1 out pload
XMO1 out s1 avss avss sg13_hv_nmos w=60u l=1u ng=6
XMO2 out pload avdd avdd sg13_hv_pmos w=100u l=1u ng=10
XRZ s1 z avss rppd
+ w=1u l=15.2u b=0
XCC z out cap_cmim w=25.8u l=25.8u
XW1 out avss cparasitic c=20f
.ends kunra_output
