* kunra
.subckt kunra avdd avss dvdd ibias inp inn out atest tm_rst_n tm_clk tm_din tm_upd tm_dout

* sense ports on their rails, copies off until the test mux exists
xcore avdd avss ibias inp inn out avdd avss avss avdd avss avdd avss avdd avss avdd ncc pcc
+ kunra_core
.ends kunra

* blocks wired, sense ports and tail copies brought out for benches
.subckt kunra_core avdd avss ibias inp inn out
+ sense_swn sense_swp sense_mn sense_mp sense_tn sense_tp gcn gcp tcn tcp ncc pcc
xbias avdd avss ibias ncas ntail pbias ptail pload vswn vswp ncc pcc kunra_bias
xinput avdd avss inp inn ibias pbias ntail ptail vswn vswp dn1 dn2 dp1 dp2
+ sense_swn sense_swp sense_mn sense_mp sense_tn sense_tp gcn gcp tcn tcp kunra_input
xsumming avdd avss ibias ncas dn1 dn2 dp1 dp2 s1 kunra_summing
xoutput avdd avss s1 out pload kunra_output
.ends kunra_core
