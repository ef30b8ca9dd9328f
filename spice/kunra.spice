* kunra
.subckt kunra avdd avss dvdd ibias inp inn out atest tm_rst_n tm_clk tm_din tm_upd tm_dout
xbias avdd avss ibias ncas ntail pbias ptail pload vswn vswp kunra_bias
xinput avdd avss inp inn ibias pbias ntail ptail vswn vswp dn1 dn2 dp1 dp2 kunra_input
xsumming avdd avss ibias ncas dn1 dn2 dp1 dp2 s1 kunra_summing
xoutput avdd avss s1 out pload kunra_output
.ends kunra
