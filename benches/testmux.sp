* kunra level shifters and test mux between the register cells and the amplifier core
.include spice/kunra_bias.spice
.include spice/kunra_input.spice
.include spice/kunra_summing.spice
.include spice/kunra_output.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam supply={vdd}
.csparam logic_high={dvdd}

* gmin ten times the default, backward Euler, and 1 pF with 100 MOhm on the
* reference below: with these alone the deck still stopped at ff_cold, and
* with the clamp below as well it ran through at every corner
.options gmin=1e-11 maxord=1

* avdd ramps with dvdd absent, dvdd follows at 14 us and drops at 72 us
Vdd avdd 0 PWL(0 0 10u {vdd})
Vdvdd dvdd 0 PWL(0 0 14u 0 15u {dvdd} 72u {dvdd} 73u 0)
* the reference follows once avdd is up, as one made from avdd on the board would
Iref avdd ibias PWL(0 0 10u 0 11u 10u)
* the reference source on the bench cannot drive ibias above avdd, and the
* diode stands for that compliance; its current is read through Vclamp and
* must stay at leakage level
Cibias ibias 0 1p
Ribias avdd ibias 100Meg
Vclamp ibias clamp 0
Dclamp clamp avdd dclamp
.model dclamp d
Vshift avdd avdd_shift 0
Vmux avdd avdd_mux 0

* register outputs, one code change every 4 us from 20 us
* 001 000 010 000 011 000 100 000 001, then 001 to 010 and 010 to 001 with the
* rising line 20 ns ahead of the falling one, then both single-pair lines high,
* then both dropped together, then n alone until dvdd drops
Vn n_src 0 PWL(0 0 20u 0 20.001u {dvdd} 24u {dvdd} 24.001u 0 52u 0 52.001u {dvdd}
+ 56.02u {dvdd} 56.021u 0 60u 0 60.001u {dvdd} 68u {dvdd} 68.001u 0 70u 0 70.001u {dvdd})
Vp p_src 0 PWL(0 0 28u 0 28.001u {dvdd} 32u {dvdd} 32.001u 0 56u 0 56.001u {dvdd}
+ 60.02u {dvdd} 60.021u 0 64u 0 64.001u {dvdd} 68u {dvdd} 68.001u 0)
Vpc pc_src 0 PWL(0 0 36u 0 36.001u {dvdd} 40u {dvdd} 40.001u 0)
Vnc nc_src 0 PWL(0 0 44u 0 44.001u {dvdd} 48u {dvdd} 48.001u 0)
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

* shifters and mux
xshift_n avdd_shift 0 pidle n_in n_in_b n_only n_only_b kunra_levelshift
xshift_p avdd_shift 0 pidle p_in p_in_b p_only p_only_b kunra_levelshift
xshift_pc avdd_shift 0 pidle pc_in pc_in_b p_copy p_copy_b kunra_levelshift
xshift_nc avdd_shift 0 pidle nc_in nc_in_b n_copy n_copy_b kunra_levelshift
xmux avdd_mux 0 n_only n_only_b p_only p_only_b p_copy p_copy_b n_copy n_copy_b
+ vswn vswp gswn gswp ncc pcc gcn gcp nstarve pstarve kunra_testmux

* core wired as in kunra_testcore, switch and copy cascode gates from the mux
xbias avdd 0 ibias ncas ntail pbias ptail pload vswn vswp ncc pcc pidle nstarve pstarve
+ kunra_bias
xinput avdd 0 inp out ibias pbias ntail ptail gswn gswp dn1 dn2 dp1 dp2
+ avdd 0 0 avdd 0 avdd gcn gcp atest atest kunra_input
xsumming avdd 0 ibias ncas dn1 dn2 dp1 dp2 s1 kunra_summing
xoutput avdd 0 s1 out pload kunra_output

* follower at mid-supply, test pin held at 1.5 V
Vin src 0 {vdd/2}
Rsrc src inp 1k
Cload out 0 2p
Vatest atest 0 1.5

.control
save avdd vswn vswp gswn gswp ncc pcc gcn gcp
+ n_in p_in pc_in nc_in n_only n_only_b p_only p_only_b p_copy p_copy_b n_copy n_copy_b
+ xmux.tgw_n xmux.tgw_p xmux.tgv_n xmux.tgv_p xmux.hold_n xmux.force_n xmux.hold_p_b xmux.force_p_b
+ xmux.pull_p_b xmux.copy_p_p xmux.copy_p_n xmux.pull_n xmux.copy_n_p xmux.copy_n_n
+ Vshift#branch Vmux#branch Vatest#branch Vclamp#branch
tran 0.5n 80u 0 40n

* thresholds and currents, the test pin counted out of the pin
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply
let logic_half = logic_high / 2
let ishift = i(Vshift)
let imux = i(Vmux)
let iatest = i(Vatest)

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
* once the starved force pulls have reached their rails and the delayed hold
* has ended
meas tran shift_001 max ishift from=23u to=23.99u
meas tran shift_000 max ishift from=27.2u to=27.99u
let currents = vector(5)
meas tran mux_000 max imux from=19u to=19.99u
let currents[0] = mux_000
meas tran mux_001 max imux from=23u to=23.99u
let currents[1] = mux_001
meas tran mux_010 max imux from=31u to=31.99u
let currents[2] = mux_010
meas tran mux_011 max imux from=39u to=39.99u
let currents[3] = mux_011
meas tran mux_100 max imux from=47u to=47.99u
let currents[4] = mux_100
meas tran mux_both max imux from=67.2u to=67.99u
let shift_idd_na = 1e9 * (shift_001 * (shift_001 ge shift_000) + shift_000 * (shift_001 lt shift_000))
let mux_idd_na = 1e9 * vecmax(currents)
let mux_idd_both_na = 1e9 * mux_both
print shift_idd_na mux_idd_na mux_idd_both_na

* break before make on the switch gates
* a transmission gate counts as off once its nmos gate falls through half avdd,
* and as on once its pmos gate does
* a pull counts as on from 20 % of avdd off its off rail, below the threshold of
* either hv device
meas tran break_n trig v(xmux.tgw_n) val=$&half fall=1 td=20u targ v(xmux.hold_n) val=$&low rise=1 td=20u
meas tran release_n trig v(xmux.force_n) val=$&low fall=1 td=24u targ v(xmux.hold_n) val=$&low fall=1 td=24u
meas tran make_n trig v(xmux.hold_n) val=$&low fall=1 td=24u targ v(xmux.tgw_p) val=$&half fall=1 td=24u
meas tran break_p trig v(xmux.tgv_n) val=$&half fall=1 td=28u targ v(xmux.hold_p_b) val=$&high fall=1 td=28u
meas tran release_p trig v(xmux.force_p_b) val=$&high rise=1 td=32u targ v(xmux.hold_p_b) val=$&high rise=1 td=32u
meas tran make_p trig v(xmux.hold_p_b) val=$&high rise=1 td=32u targ v(xmux.tgv_p) val=$&half fall=1 td=32u
let break_n_ns = 1e9 * break_n
let make_n_ns = 1e9 * make_n
let release_n_ns = 1e9 * release_n
let break_p_ns = 1e9 * break_p
let make_p_ns = 1e9 * make_p
let release_p_ns = 1e9 * release_p
print break_n_ns make_n_ns release_n_ns break_p_ns make_p_ns release_p_ns

* break before make on the copy cascode gates
meas tran make_copy_p trig v(xmux.pull_p_b) val=$&high rise=1 td=36u targ v(xmux.copy_p_p) val=$&half fall=1 td=36u
meas tran break_copy_p trig v(xmux.copy_p_n) val=$&half fall=1 td=40u targ v(xmux.pull_p_b) val=$&high fall=1 td=40u
meas tran make_copy_n trig v(xmux.pull_n) val=$&low fall=1 td=44u targ v(xmux.copy_n_p) val=$&half fall=1 td=44u
meas tran break_copy_n trig v(xmux.copy_n_n) val=$&half fall=1 td=48u targ v(xmux.pull_n) val=$&low rise=1 td=48u
let make_copy_p_ns = 1e9 * make_copy_p
let break_copy_p_ns = 1e9 * break_copy_p
let make_copy_n_ns = 1e9 * make_copy_n
let break_copy_n_ns = 1e9 * break_copy_n
print make_copy_p_ns break_copy_p_ns make_copy_n_ns break_copy_n_ns

* interlock when the rising line leads the falling one by 20 ns
* on each gate, the pull of the new code starts only after the opposite pull of the old one ends
meas tran lock_np_gswp trig v(xmux.force_n) val=$&low fall=1 td=56u targ v(xmux.hold_p_b) val=$&high fall=1 td=56u
meas tran lock_np_gswn trig v(xmux.hold_n) val=$&low fall=1 td=56u targ v(xmux.force_p_b) val=$&high fall=1 td=56u
meas tran lock_pn_gswn trig v(xmux.force_p_b) val=$&high rise=1 td=60u targ v(xmux.hold_n) val=$&low rise=1 td=60u
meas tran lock_pn_gswp trig v(xmux.hold_p_b) val=$&high rise=1 td=60u targ v(xmux.force_n) val=$&low rise=1 td=60u
let interlock_np_ns = 1e9 * (lock_np_gswp * (lock_np_gswp le lock_np_gswn) + lock_np_gswn * (lock_np_gswp gt lock_np_gswn))
let interlock_pn_ns = 1e9 * (lock_pn_gswn * (lock_pn_gswn le lock_pn_gswp) + lock_pn_gswp * (lock_pn_gswn gt lock_pn_gswp))

* pulls with both single-pair lines high and after both drop together, from the end
* of the hold that outlasts code 001
let drive = v(xmux.hold_n)
let drive = drive * (drive ge v(xmux.force_n)) + v(xmux.force_n) * (drive lt v(xmux.force_n))
let drive_p = v(avdd) - v(xmux.hold_p_b)
let drive = drive * (drive ge drive_p) + drive_p * (drive lt drive_p)
let drive_p = v(avdd) - v(xmux.force_p_b)
let drive = drive * (drive ge drive_p) + drive_p * (drive lt drive_p)
meas tran pull_both_v max drive from=67.5u to=69.9u
print interlock_np_ns interlock_pn_ns pull_both_v

* smallest step of any break-before-make order
let steps = vector(10)
let steps[0] = break_n_ns
let steps[1] = make_n_ns
let steps[2] = release_n_ns
let steps[3] = break_p_ns
let steps[4] = make_p_ns
let steps[5] = release_p_ns
let steps[6] = make_copy_p_ns
let steps[7] = break_copy_p_ns
let steps[8] = make_copy_n_ns
let steps[9] = break_copy_n_ns
let order_min_ns = vecmin(steps)
print order_min_ns

* gate levels at the end of each code, against the references before any code
meas tran vswn_ref find v(vswn) at=19.99u
meas tran vswp_ref find v(vswp) at=19.99u
meas tran supply_ref find v(avdd) at=19.99u
let ends = vector(6)
let ends[0] = 27.99e-6
let ends[1] = 23.99e-6
let ends[2] = 31.99e-6
let ends[3] = 39.99e-6
let ends[4] = 47.99e-6
let ends[5] = 67.99e-6
let atest_pin = vector(6)
let levels = vector(24)
let k = 0
foreach code 000 001 010 011 100 both
  let at = ends[k]
  meas tran gswn_at find v(gswn) at=$&at
  meas tran gswp_at find v(gswp) at=$&at
  meas tran gcn_at find v(gcn) at=$&at
  meas tran gcp_at find v(gcp) at=$&at
  meas tran ncc_at find v(ncc) at=$&at
  meas tran pcc_at find v(pcc) at=$&at
  meas tran atest_at find iatest at=$&at
  let single = (k eq 1) + (k eq 2)
  let gswn_target = (1 - single) * vswn_ref + (k eq 2) * supply_ref
  let gswp_target = (1 - single) * vswp_ref + (k eq 2) * supply_ref
  let gcn_target = (k eq 4) * ncc_at
  let gcp_target = (k eq 3) * pcc_at + (k ne 3) * supply_ref
  let gswn_{$code}_mv = 1e3 * abs(gswn_at - gswn_target)
  let gswp_{$code}_mv = 1e3 * abs(gswp_at - gswp_target)
  let gcn_{$code}_mv = 1e3 * abs(gcn_at - gcn_target)
  let gcp_{$code}_mv = 1e3 * abs(gcp_at - gcp_target)
  let atest_pin[k] = atest_at
  print gswn_{$code}_mv gswp_{$code}_mv gcn_{$code}_mv gcp_{$code}_mv
  let levels[4 * k] = gswn_{$code}_mv
  let levels[4 * k + 1] = gswp_{$code}_mv
  let levels[4 * k + 2] = gcn_{$code}_mv
  let levels[4 * k + 3] = gcp_{$code}_mv
  let k = k + 1
end
let gate_level_max_mv = vecmax(levels)
print gate_level_max_mv

* shifter output once dvdd drops with the n line high
meas tran drop_out_v max v(n_only) from=77u to=80u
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
.endc
.end
