* kunra_testreg at transistor level, codes 001 and 100 by the serial order, then dvdd absent
.include build/rtl/kunra_testreg.spice
.csparam logic_high={dvdd}
.param logic_supply={dvdd}

* supplies
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {logic_supply}

* tester, 10 MHz, inputs move on the falling clock edge
* rising clock edges every 100 ns from 100 ns, with tm_upd high at the fourth and eighth
Vclk clk_src 0 PULSE(0 {dvdd} 99.5n 1n 1n 49n 100n)
Vrst rst_src 0 PWL(0 0 59.5n 0 60.5n {dvdd})
Vdin din_src 0 PWL(0 0 249.5n 0 250.5n {dvdd} 549.5n {dvdd} 550.5n 0)
Vupd upd_src 0 PWL(0 0 349.5n 0 350.5n {dvdd} 449.5n {dvdd} 450.5n 0
+ 749.5n 0 750.5n {dvdd} 849.5n {dvdd} 850.5n 0)
Rclk clk_src tm_clk 1k
Rrst rst_src tm_rst_n 1k
Rdin din_src tm_din 1k
Rupd upd_src tm_upd 1k

xdut dvdd 0 tm_rst_n tm_clk tm_din tm_upd tm_dout n_only n_only_b p_only p_only_b
+ p_copy p_copy_b n_copy n_copy_b kunra_testreg

* loads, the input and idle-sense gates of one shifter per line and estimated wire
XLN1 avdd n_only 0 0 sg13_hv_nmos w=3.5u l=0.45u ng=1
XLN2 avdd n_only_b 0 0 sg13_hv_nmos w=3.5u l=0.45u ng=1
XLP1 avdd p_only 0 0 sg13_hv_nmos w=3.5u l=0.45u ng=1
XLP2 avdd p_only_b 0 0 sg13_hv_nmos w=3.5u l=0.45u ng=1
XLC1 avdd p_copy 0 0 sg13_hv_nmos w=3.5u l=0.45u ng=1
XLC2 avdd p_copy_b 0 0 sg13_hv_nmos w=3.5u l=0.45u ng=1
XLD1 avdd n_copy 0 0 sg13_hv_nmos w=3.5u l=0.45u ng=1
XLD2 avdd n_copy_b 0 0 sg13_hv_nmos w=3.5u l=0.45u ng=1
XWN1 n_only 0 cparasitic c=5f
XWN2 n_only_b 0 cparasitic c=5f
XWP1 p_only 0 cparasitic c=5f
XWP2 p_only_b 0 cparasitic c=5f
XWC1 p_copy 0 cparasitic c=5f
XWC2 p_copy_b 0 cparasitic c=5f
XWD1 n_copy 0 cparasitic c=5f
XWD2 n_copy_b 0 cparasitic c=5f
XWO tm_dout 0 cparasitic c=10f

.control
set wr_vecnames
set wr_singlescale
save tm_clk tm_dout n_only n_only_b p_only p_only_b p_copy p_copy_b n_copy n_copy_b
let half = logic_high / 2
set lines = ( n_only p_only p_copy n_copy )

* dvdd present
tran 1n 1000n
wrdata testreg_on.txt v(tm_clk) v(tm_dout) v(n_only) v(n_only_b) v(n_copy) v(n_copy_b)
meas tran clk_to_n_only trig v(tm_clk) val=$&half rise=4 targ v(n_only) val=$&half rise=1
meas tran clk_to_n_copy trig v(tm_clk) val=$&half rise=8 targ v(n_copy) val=$&half rise=1
let clk_to_n_only_ns = clk_to_n_only * 1e9
let clk_to_n_copy_ns = clk_to_n_copy * 1e9
print clk_to_n_only_ns clk_to_n_copy_ns

* sampled on a 1 ns grid, so index i is i ns
linearize v(tm_dout) v(n_only) v(n_only_b) v(p_only) v(p_only_b) v(p_copy) v(p_copy_b) v(n_copy) v(n_copy_b)
let errors = 0

* after reset, before the first update
foreach line $lines
  let errors = errors + (v($line)[390] gt half)
  let errors = errors + (v({$line}_b)[390] lt half)
end

* 001 loaded, n_only alone
let errors = errors + (v(n_only)[450] lt half) + (v(n_only_b)[450] gt half)
foreach line p_only p_copy n_copy
  let errors = errors + (v($line)[450] gt half)
  let errors = errors + (v({$line}_b)[450] lt half)
end

* 001 read back ahead of edges 5 to 7, then the first bit of 100
let errors = errors + (v(tm_dout)[490] gt half) + (v(tm_dout)[590] gt half)
let errors = errors + (v(tm_dout)[690] lt half) + (v(tm_dout)[790] lt half)

* n_only held until the update of 100
let errors = errors + (v(n_only)[790] lt half) + (v(n_copy)[790] gt half)

* 100 loaded, n_copy alone
let errors = errors + (v(n_copy)[950] lt half) + (v(n_copy_b)[950] gt half)
foreach line n_only p_only p_copy
  let errors = errors + (v($line)[950] gt half)
  let errors = errors + (v({$line}_b)[950] lt half)
end
let testreg_errors = errors
let high_n_only_v = v(n_only)[450]
let low_n_only_b_v = v(n_only_b)[450]
let high_n_copy_v = v(n_copy)[950]
let low_n_copy_b_v = v(n_copy_b)[950]
print testreg_errors
print high_n_only_v low_n_only_b_v high_n_copy_v low_n_copy_b_v
setplot const

* dvdd absent, tester still driving
alterparam logic_supply = 0
reset
tran 1n 1000n
wrdata testreg_off.txt v(tm_dout) v(n_only) v(n_only_b) v(n_copy) v(n_copy_b)
let off_max_v = vecmax(v(tm_dout))
foreach line $lines
  let value = vecmax(v($line))
  if value gt off_max_v
    let off_max_v = value
  end
  let value = vecmax(v({$line}_b))
  if value gt off_max_v
    let off_max_v = value
  end
end
print off_max_v
.endc
.end
