* output stage with its miller capacitor split in two
.subckt kunra_output avdd avss s1 out pload
XMO1 out s1 avss avss sg13_hv_nmos w=60u l=1u ng=6
XRZ s1 z avss rppd w=1u l=15.2u b=0
XCC1 z out cap_cmim w=18.2u l=18.2u
XCC2 z out cap_cmim w=18.2u l=18.2u
.ends kunra_output
