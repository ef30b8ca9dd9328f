* kunra level shifters and test mux beside the amplifier core
.include spice/kunra_bias.spice
.include spice/kunra_input.spice
.include spice/kunra_summing.spice
.include spice/kunra_output.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam supply={vdd}
.csparam logic_high={dvdd}

* avdd ramps with dvdd absent, dvdd follows at 14 us and drops at 132 us
Vdd avdd 0 PWL(0 0 10u {vdd})
Vdvdd dvdd 0 PWL(0 0 14u 0 15u {dvdd} 132u {dvdd} 133u 0)
* the reference follows once avdd is up, as one made from avdd on the board would
Iref avdd ibias PWL(0 0 10u 0 11u 10u)
* gear of the second order (the configuration's method) with a truncation
* tolerance of 1 instead of 7: without it gear stopped as dvdd fell (tt,
* 132.7 us), and with gmin ten times the default or 1 pF and 100 MOhm on ibias
* instead it stopped at tt or ff_cold (20.4 us to 132.8 us), with the trouble on
* ibias or its clamp each time; with it the deck ran through at the four
* corners, with gmin and without it alike (design notes, section Test-mode
* decks on gear); the step limit is 200 ns, against 40 ns before, which took
* about a sixth of the points out of the quiet microseconds of each code
.options trtol=1

* the reference source on the bench cannot drive ibias above avdd, and the
* diode stands for that compliance; its current is read through Vclamp and
* must stay at leakage level
Vclamp ibias clamp 0
Dclamp clamp avdd dclamp
.model dclamp d
Vshift avdd avdd_shift 0
Vmux avdd avdd_mux 0

* register outputs, one code change every 8 us from 20 us
* 001 000 010 000 011 000 100 000 001, then 001 to 010 and 010 to 001 with the
* rising line 20 ns ahead of the falling one, then both single-pair lines high,
* then both dropped together, then n alone until dvdd drops
Vn n_src 0 PWL(0 0 20u 0 20.001u {dvdd} 28u {dvdd} 28.001u 0 84u 0 84.001u {dvdd}
+ 92.02u {dvdd} 92.021u 0 100u 0 100.001u {dvdd} 116u {dvdd} 116.001u 0 124u 0 124.001u {dvdd})
Vp p_src 0 PWL(0 0 36u 0 36.001u {dvdd} 44u {dvdd} 44.001u 0 92u 0 92.001u {dvdd}
+ 100.02u {dvdd} 100.021u 0 108u 0 108.001u {dvdd} 116u {dvdd} 116.001u 0)
Vpc pc_src 0 PWL(0 0 52u 0 52.001u {dvdd} 60u {dvdd} 60.001u 0)
Vnc nc_src 0 PWL(0 0 68u 0 68.001u {dvdd} 76u {dvdd} 76.001u 0)
Rn n_src n_reg 1k
Rp p_src p_reg 1k
Rpc pc_src pc_reg 1k
Rnc nc_src nc_reg 1k
Xbn n_in n_reg dvdd 0 sg13g2_buf_1
Xin n_in_b n_reg dvdd 0 sg13g2_inv_1
Xbp p_in p_reg dvdd 0 sg13g2_buf_1
Xip p_in_b p_reg dvdd 0 sg13g2_inv_1
Xbpc pc_in pc_reg dvdd 0 sg13g2_buf_1
Xipc pc_in_b pc_reg dvdd 0 sg13g2_inv_1
Xbnc nc_in nc_reg dvdd 0 sg13g2_buf_1
Xinc nc_in_b nc_reg dvdd 0 sg13g2_inv_1

* shifters and mux, the pulls reaching the references through Vpn and Vpp
xshift_n avdd_shift 0 pidle n_in n_in_b n_only n_only_b kunra_levelshift
xshift_p avdd_shift 0 pidle p_in p_in_b p_only p_only_b kunra_levelshift
xshift_pc avdd_shift 0 pidle pc_in pc_in_b p_copy p_copy_b kunra_levelshift
xshift_nc avdd_shift 0 pidle nc_in nc_in_b n_copy n_copy_b kunra_levelshift
xmux avdd_mux 0 n_only n_only_b p_only p_only_b p_copy p_copy_b n_copy n_copy_b
+ pull_n pull_p ncc pcc gcn gcp nstarve pstarve kunra_testmux
Vpn pull_n vswn 0
Vpp pull_p vswp 0

* core wired as in kunra_core
xbias avdd 0 ibias ncas ntail pbias ptail pload vswn vswp ncc pcc pidle nstarve pstarve
+ kunra_bias
xinput avdd 0 inp out ibias pbias ntail ptail vswn vswp dn1 dn2 dp1 dp2
+ avdd 0 0 avdd 0 avdd gcn gcp atest atest kunra_input
xsumming avdd 0 ibias ncas dn1 dn2 dp1 dp2 s1 kunra_summing
xoutput avdd 0 s1 out pload kunra_output

* follower at mid-supply, test pin held at 1.5 V, both brought up with avdd
Vin src 0 PWL(0 0 10u {vdd/2})
Rsrc src inp 1k
Cload out 0 2p
Vatest atest 0 PWL(0 0 10u 1.5)

.control
save avdd vswn vswp ncc pcc gcn gcp
+ n_in p_in pc_in nc_in n_only n_only_b p_only p_only_b p_copy p_copy_b n_copy n_copy_b
+ xmux.rn xmux.rp_b xmux.hn xmux.hp_b xmux.dn xmux.n_held xmux.dp xmux.p_free xmux.n_on xmux.p_on_b
+ xmux.pull_p_b xmux.copy_p_p xmux.copy_p_n xmux.pull_n xmux.copy_n_p xmux.copy_n_n
+ Vshift#branch Vmux#branch Vatest#branch Vclamp#branch Vpn#branch Vpp#branch
tran 0.5n 140u 0 200n

* thresholds and currents, the test pin counted out of the pin, the pulls
* counted into the references
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply
let logic_half = logic_high / 2
let ishift = i(Vshift)
let ipn = i(Vpn)
let ipp = i(Vpp)
let iatest = i(Vatest)
* the mux's own supply current: what it draws from avdd less what its holds and
* forces deliver into the references, which is the branch current of the bias
* passing through them
let imux = i(Vmux) - ipn * (ipn gt 0) - ipp * (ipp gt 0)

* shifters at rest while avdd ramps with dvdd absent
let rest = v(n_only)
let rest = rest * (rest ge v(p_only)) + v(p_only) * (rest lt v(p_only))
let rest = rest * (rest ge v(p_copy)) + v(p_copy) * (rest lt v(p_copy))
let rest = rest * (rest ge v(n_copy)) + v(n_copy) * (rest lt v(n_copy))
meas tran rest_out_v max rest from=0 to=14u
let rest_b = v(n_only_b)
let rest_b = rest_b * (rest_b le v(p_only_b)) + v(p_only_b) * (rest_b gt v(p_only_b))
let rest_b = rest_b * (rest_b le v(p_copy_b)) + v(p_copy_b) * (rest_b gt v(p_copy_b))
let rest_b = rest_b * (rest_b le v(n_copy_b)) + v(n_copy_b) * (rest_b gt v(n_copy_b))
let drop = v(avdd) - rest_b
meas tran rest_out_b_drop_v max drop from=10u to=14u
print rest_out_v rest_out_b_drop_v

* shifter delay, input at half dvdd to output at half avdd
meas tran rise_n trig v(n_in) val=$&logic_half rise=1 targ v(n_only) val=$&half rise=1
meas tran fall_n trig v(n_in) val=$&logic_half fall=1 targ v(n_only) val=$&half fall=1
meas tran rise_p trig v(p_in) val=$&logic_half rise=1 targ v(p_only) val=$&half rise=1
meas tran fall_p trig v(p_in) val=$&logic_half fall=1 targ v(p_only) val=$&half fall=1
meas tran rise_pc trig v(pc_in) val=$&logic_half rise=1 targ v(p_copy) val=$&half rise=1
meas tran fall_pc trig v(pc_in) val=$&logic_half fall=1 targ v(p_copy) val=$&half fall=1
meas tran rise_nc trig v(nc_in) val=$&logic_half rise=1 targ v(n_copy) val=$&half rise=1
meas tran fall_nc trig v(nc_in) val=$&logic_half fall=1 targ v(n_copy) val=$&half fall=1
let delays = vector(4)
let delays[0] = rise_n
let delays[1] = rise_p
let delays[2] = rise_pc
let delays[3] = rise_nc
let shift_rise_ns = 1e9 * vecmax(delays)
let delays[0] = fall_n
let delays[1] = fall_p
let delays[2] = fall_pc
let delays[3] = fall_nc
let shift_fall_ns = 1e9 * vecmax(delays)
print shift_rise_ns shift_fall_ns

* static supply current, shifters in both states and mux in every code, over
* the last microsecond of each code (the last 0.8 us with both lines high),
* once the forced references have settled and the holds of the code before
* have ended
meas tran shift_001 max ishift from=27u to=27.99u
meas tran shift_000 max ishift from=35u to=35.99u
let currents = vector(5)
meas tran mux_000 max imux from=19u to=19.99u
let currents[0] = mux_000
meas tran mux_001 max imux from=27u to=27.99u
let currents[1] = mux_001
meas tran mux_010 max imux from=43u to=43.99u
let currents[2] = mux_010
meas tran mux_011 max imux from=59u to=59.99u
let currents[3] = mux_011
meas tran mux_100 max imux from=75u to=75.99u
let currents[4] = mux_100
meas tran mux_both max imux from=115.2u to=115.99u
let shift_idd_na = 1e9 * (shift_001 * (shift_001 ge shift_000) + shift_000 * (shift_001 lt shift_000))
let mux_idd_na = 1e9 * vecmax(currents)
let mux_idd_both_na = 1e9 * mux_both
print shift_idd_na mux_idd_na mux_idd_both_na

* leakage of the four pulls into the references in normal mode, before any
* code, after 001, after 010 and after both lines dropped together
let ipull = abs(ipn) * (abs(ipn) ge abs(ipp)) + abs(ipp) * (abs(ipn) lt abs(ipp))
let leaks = vector(4)
meas tran leak_a max ipull from=19u to=19.99u
let leaks[0] = leak_a
meas tran leak_b max ipull from=35u to=35.99u
let leaks[1] = leak_b
meas tran leak_c max ipull from=51u to=51.99u
let leaks[2] = leak_c
meas tran leak_d max ipull from=123u to=123.99u
let leaks[3] = leak_d
let pull_leak_na = 1e9 * vecmax(leaks)
print pull_leak_na

* order on the references
* every gate counts as on once it is 20 % of avdd off its off rail, below the
* threshold of either hv device, and off once it is back within 20 % of it;
* a hold counts as off once its detector in the mux has left its rail (hn
* below about 0.8 V, hp_b within about 0.9 V of avdd), and as on for its force
* once its gate has passed about half avdd (n_on, p_on_b); a force is on once
* the last of its three enables is on, and off once its request is off
* hold, then force
meas tran order_n trig v(xmux.hn) val=$&low rise=1 td=20u targ v(xmux.n_on) val=$&low rise=1 td=20u
meas tran order_p trig v(xmux.hp_b) val=$&high fall=1 td=36u targ v(xmux.p_on_b) val=$&high fall=1 td=36u
* force released first, then the hold
meas tran release_n trig v(xmux.rn) val=$&low fall=1 td=28u targ v(xmux.dn) val=$&low rise=1 td=28u
meas tran release_p trig v(xmux.rp_b) val=$&high rise=1 td=44u targ v(xmux.dp) val=$&high fall=1 td=44u
* the hold ends only once the forced reference is back within 0.3 V of its level
* before any code
meas tran vswn_ref find v(vswn) at=19.99u
meas tran vswp_ref find v(vswp) at=19.99u
meas tran supply_ref find v(avdd) at=19.99u
let vswp_back = vswp_ref - 0.3
let vswn_back = vswn_ref + 0.3
meas tran back_n trig v(vswp) val=$&vswp_back rise=1 td=28u targ v(xmux.dn) val=$&low rise=1 td=28u
meas tran back_p trig v(vswn) val=$&vswn_back fall=1 td=44u targ v(xmux.dp) val=$&high fall=1 td=44u
let order_n_ns = 1e9 * order_n
let order_p_ns = 1e9 * order_p
let release_n_ns = 1e9 * release_n
let release_p_ns = 1e9 * release_p
let back_n_ns = 1e9 * back_n
let back_p_ns = 1e9 * back_p
print order_n_ns order_p_ns release_n_ns release_p_ns back_n_ns back_p_ns

* break before make on the copy cascode gates
meas tran make_copy_p trig v(xmux.pull_p_b) val=$&high rise=1 td=52u targ v(xmux.copy_p_p) val=$&half fall=1 td=52u
meas tran break_copy_p trig v(xmux.copy_p_n) val=$&half fall=1 td=60u targ v(xmux.pull_p_b) val=$&high fall=1 td=60u
meas tran make_copy_n trig v(xmux.pull_n) val=$&low fall=1 td=68u targ v(xmux.copy_n_p) val=$&half fall=1 td=68u
meas tran break_copy_n trig v(xmux.copy_n_n) val=$&half fall=1 td=76u targ v(xmux.pull_n) val=$&low rise=1 td=76u
let make_copy_p_ns = 1e9 * make_copy_p
let break_copy_p_ns = 1e9 * break_copy_p
let make_copy_n_ns = 1e9 * make_copy_n
let break_copy_n_ns = 1e9 * break_copy_n
print make_copy_p_ns break_copy_p_ns make_copy_n_ns break_copy_n_ns

* interlock when the rising line leads the falling one by 20 ns
* on each reference, the pull of the old code off before the opposite pull of the new one on
meas tran lock_np_vswp trig v(xmux.rn) val=$&low fall=1 td=92u targ v(xmux.hp_b) val=$&high fall=1 td=92u
meas tran lock_np_vswn trig v(xmux.dn) val=$&low rise=1 td=92u targ v(xmux.n_held) val=$&high fall=1 td=92u
meas tran lock_pn_vswn trig v(xmux.rp_b) val=$&high rise=1 td=100u targ v(xmux.hn) val=$&low rise=1 td=100u
meas tran lock_pn_vswp trig v(xmux.dp) val=$&high fall=1 td=100u targ v(xmux.p_free) val=$&low rise=1 td=100u
let interlock_np_ns = 1e9 * (lock_np_vswp * (lock_np_vswp le lock_np_vswn) + lock_np_vswn * (lock_np_vswp gt lock_np_vswn))
let interlock_pn_ns = 1e9 * (lock_pn_vswn * (lock_pn_vswn le lock_pn_vswp) + lock_pn_vswp * (lock_pn_vswn gt lock_pn_vswp))

* pulls with both single-pair lines high and after both drop together, from
* 6 us into both lines high, once the hold of code 001 has ended
let drive = v(xmux.hn)
let drive = drive * (drive ge v(xmux.rn)) + v(xmux.rn) * (drive lt v(xmux.rn))
let drive_p = v(avdd) - v(xmux.hp_b)
let drive = drive * (drive ge drive_p) + drive_p * (drive lt drive_p)
let drive_p = v(avdd) - v(xmux.rp_b)
let drive = drive * (drive ge drive_p) + drive_p * (drive lt drive_p)
meas tran pull_both_v max drive from=114u to=123.9u
print interlock_np_ns interlock_pn_ns pull_both_v

* smallest step of any order
let steps = vector(10)
let steps[0] = order_n_ns
let steps[1] = order_p_ns
let steps[2] = release_n_ns
let steps[3] = release_p_ns
let steps[4] = back_n_ns
let steps[5] = back_p_ns
let steps[6] = make_copy_p_ns
let steps[7] = break_copy_p_ns
let steps[8] = make_copy_n_ns
let steps[9] = break_copy_n_ns
let order_min_ns = vecmin(steps)
print order_min_ns

* reference and copy gate levels at the end of each code, against the levels
* before any code, the rail of a hold and the copy cascode references; the
* forced reference of each single-pair code is read on its own
let ends = vector(6)
let ends[0] = 35.99e-6
let ends[1] = 27.99e-6
let ends[2] = 43.99e-6
let ends[3] = 59.99e-6
let ends[4] = 75.99e-6
let ends[5] = 115.99e-6
let atest_pin = vector(6)
let levels = vector(24)
let k = 0
foreach code 000 001 010 011 100 both
  let at = ends[k]
  meas tran vswn_at find v(vswn) at=$&at
  meas tran vswp_at find v(vswp) at=$&at
  meas tran gcn_at find v(gcn) at=$&at
  meas tran gcp_at find v(gcp) at=$&at
  meas tran ncc_at find v(ncc) at=$&at
  meas tran pcc_at find v(pcc) at=$&at
  meas tran atest_at find iatest at=$&at
  let vswn_target = (k ne 1) * (k ne 2) * vswn_ref + (k eq 2) * vswn_at
  let vswp_target = (k ne 1) * (k ne 2) * vswp_ref + (k eq 1) * vswp_at + (k eq 2) * supply_ref
  let gcn_target = (k eq 4) * ncc_at
  let gcp_target = (k eq 3) * pcc_at + (k ne 3) * supply_ref
  let vswn_{$code}_mv = 1e3 * abs(vswn_at - vswn_target)
  let vswp_{$code}_mv = 1e3 * abs(vswp_at - vswp_target)
  let gcn_{$code}_mv = 1e3 * abs(gcn_at - gcn_target)
  let gcp_{$code}_mv = 1e3 * abs(gcp_at - gcp_target)
  let atest_pin[k] = atest_at
  print vswn_{$code}_mv vswp_{$code}_mv gcn_{$code}_mv gcp_{$code}_mv
  let levels[4 * k] = vswn_{$code}_mv
  let levels[4 * k + 1] = vswp_{$code}_mv
  let levels[4 * k + 2] = gcn_{$code}_mv
  let levels[4 * k + 3] = gcp_{$code}_mv
  let k = k + 1
end
let gate_level_max_mv = vecmax(levels)
meas tran vswp_forced_v find v(vswp) at=27.99u
meas tran vswn_forced_at find v(vswn) at=43.99u
let vswn_forced_drop_v = supply_ref - vswn_forced_at
print gate_level_max_mv vswp_forced_v vswn_forced_drop_v

* shifter output once dvdd drops with the n line high
meas tran drop_out_v max v(n_only) from=137u to=140u
print drop_out_v

* copies at the pin, p copy sourcing and n copy sinking
let atest_p_ua = 1e6 * atest_pin[3]
let atest_n_ua = -1e6 * atest_pin[4]
let atest_off = abs(atest_pin)
let atest_off[3] = 0
let atest_off[4] = 0
let atest_off_na = 1e9 * vecmax(atest_off)
print atest_p_ua atest_n_ua atest_off_na

* reference clamp over the whole run
let iclamp = abs(i(Vclamp))
let clamp_max_na = 1e9 * vecmax(iclamp)
print clamp_max_na

* cpu time and time points, for the budget of the test-mode decks
rusage time tranpoints traniter
.endc
.end
