* kunra
.include build/rtl/kunra_testreg.spice

.subckt kunra avdd avss dvdd ibias inp inn out atest tm_rst_n tm_clk tm_din tm_upd tm_dout

* test register on dvdd, from its synthesised netlist
xreg dvdd avss tm_rst_n tm_clk tm_din tm_upd tm_dout n_only n_only_b p_only p_only_b
+ p_copy p_copy_b n_copy n_copy_b kunra_testreg

* sense ports on their rails, both tail copies on atest
xcore avdd avss ibias inp inn out avdd avss avss avdd avss avdd atest atest
+ n_only n_only_b p_only p_only_b p_copy p_copy_b n_copy n_copy_b kunra_testcore
.ends kunra

* the netlist that ships, for the top, the test-mode decks and the latch bench:
* kunra_core with the level shifters and the test mux beside it, the mux's four
* pulls on the two switch references, so in normal mode it is kunra_core and
* four off devices
.subckt kunra_testcore avdd avss ibias inp inn out
+ sense_swn sense_swp sense_mn sense_mp sense_tn sense_tp tcn tcp
+ n_only n_only_b p_only p_only_b p_copy p_copy_b n_copy n_copy_b
xcore avdd avss ibias inp inn out sense_swn sense_swp sense_mn sense_mp sense_tn sense_tp
+ gcn gcp tcn tcp ncc pcc vswn vswp pidle nstarve pstarve kunra_core

* mode lines from dvdd to avdd, then the mux on the references and the copy cascode gates
xshift1 avdd avss pidle n_only n_only_b n_only_hv n_only_hv_b kunra_levelshift
xshift2 avdd avss pidle p_only p_only_b p_only_hv p_only_hv_b kunra_levelshift
xshift3 avdd avss pidle p_copy p_copy_b p_copy_hv p_copy_hv_b kunra_levelshift
xshift4 avdd avss pidle n_copy n_copy_b n_copy_hv n_copy_hv_b kunra_levelshift
xmux avdd avss n_only_hv n_only_hv_b p_only_hv p_only_hv_b p_copy_hv p_copy_hv_b
+ n_copy_hv n_copy_hv_b vswn vswp ncc pcc gcn gcp nstarve pstarve kunra_testmux
.ends kunra_testcore

* analog blocks alone, the netlist of normal mode, for the benches of the
* amplifier: with the shifters and the mux beside it, gmin and source stepping
* move the logic nodes and the pulls conduct on the way, and the operating point
* failed at tt and ss_cold where this netlist converges (design review, R19)
* the references and the logic bias lines are ports, for the mux in kunra_testcore
.subckt kunra_core avdd avss ibias inp inn out
+ sense_swn sense_swp sense_mn sense_mp sense_tn sense_tp gcn gcp tcn tcp ncc pcc
+ vswn vswp pidle nstarve pstarve
xbias avdd avss ibias ncas ntail pbias ptail pload vswn vswp ncc pcc pidle nstarve pstarve
+ kunra_bias
xinput avdd avss inp inn ibias pbias ntail ptail vswn vswp dn1 dn2 dp1 dp2
+ sense_swn sense_swp sense_mn sense_mp sense_tn sense_tp gcn gcp tcn tcp kunra_input
xsumming avdd avss ibias ncas dn1 dn2 dp1 dp2 s1 kunra_summing
xoutput avdd avss s1 out pload kunra_output
.ends kunra_core
