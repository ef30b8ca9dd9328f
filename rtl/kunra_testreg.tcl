yosys -import

set liberty $::env(LIBERTY)
# cells the stock flow leaves out
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

read_slang $::env(DESIGN)
hierarchy -check -top kunra_testreg
synth -flatten -top kunra_testreg

dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

read_liberty -lib $liberty
check -assert
stat -liberty $liberty

write_json $::env(NETLIST_JSON)
write_verilog -noattr $::env(NETLIST_VERILOG)
