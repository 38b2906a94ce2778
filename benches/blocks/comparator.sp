comparator decision, delay and kickback
* corners: tt ss_hot ss_cold ff_cold
.include netlist/bias.spice
.include netlist/comparator.spice

* Supplies and bias
Vdd vdd 0 {vdd}
Vmeter vdd vdd_decide 0
Xbias vbp vbn vdd 0 bias

* Strobe, enable and swap through standard cells
* Strobes rise at 150 ns and every 200 ns after, swap is set from 620 ns to
* 960 ns and enable falls at 1210 ns, so the last two strobes are idle.
Vstrobe strobe_source 0 pulse(0 {vdd} 150n 0.2n 0.2n 48n 200n)
Venable enable_source 0 pwl(0 0 20n 0 20.2n {vdd} 1210n {vdd} 1210.2n 0)
Vswap swap_source 0 pwl(0 0 620n 0 620.2n {vdd} 960n {vdd} 960.2n 0)
Xstrobe_decide strobe_decide strobe_source vdd 0 sg13g2_buf_1
Xenable_decide enable_decide enable_source vdd 0 sg13g2_buf_1
Xswap_decide swap_decide swap_source vdd 0 sg13g2_buf_1
Xstrobe_kick strobe_kick strobe_source vdd 0 sg13g2_buf_1
Xenable_kick enable_kick enable_source vdd 0 sg13g2_buf_1
Xswap_kick swap_kick swap_source vdd 0 sg13g2_buf_1

* Decision: out steps from 0.3 V to 0.6 V +/- 1 mV each 200 ns
* The signs -, +, -, - (swapped), + (swapped) toggle cmp at every decision.
* The slot from 1000 ns holds +1 mV for 150 ns, for the preamplifier settling.
Vvref_decide vref_decide_source 0 0.6
Rvref_decide vref_decide_source inm_decide 100
Xcvref_decide inm_decide 0 cap_cmim w=20u l=20u
Vout out_source 0 pwl(0 0.3
+ 100n 0.3 100.5n 0.599 200n 0.599 200.5n 0.3 300n 0.3 300.5n 0.601 400n 0.601
+ 400.5n 0.3 500n 0.3 500.5n 0.599 600n 0.599 600.5n 0.3 700n 0.3 700.5n 0.599 800n 0.599
+ 800.5n 0.3 900n 0.3 900.5n 0.601 1000n 0.601 1000.5n 0.601 1200n 0.601 1200.5n 0.3 1300n 0.3 1300.5n 0.6)
Rout out_source inp_decide 200
Xcout inp_decide 0 cap_cmim w=36.5u l=36.5u
Xdecide inp_decide inm_decide enable_decide swap_decide strobe_decide vbp cmp_decide vdd_decide 0 comparator
Xload_decide cmp_decide_b cmp_decide vdd 0 sg13g2_inv_1

* Kickback: out floats on 2 pF through 100 MOhm, so every kick charge stays on it
Vvref_kick vref_kick_source 0 0.6
Rvref_kick vref_kick_source inm_kick 100
Xcvref_kick inm_kick 0 cap_cmim w=20u l=20u
Vout_kick out_kick_source 0 0.601
Rout_kick out_kick_source inp_kick 100meg
Xcout_kick inp_kick 0 cap_cmim w=36.5u l=36.5u
Xkick inp_kick inm_kick enable_kick swap_kick strobe_kick vbp cmp_kick vdd 0 comparator
Xload_kick cmp_kick_b cmp_kick vdd 0 sg13g2_inv_1

* Shunt every node with 1 TOhm: without it the operating point fails at
* ss_cold on the bias core. The 2 pF node sees 100 MOhm, so the shunt is negligible.
.option method=gear reltol=1e-5 vntol=1e-8 rshunt=1e12

.control
save v(vdd) v(strobe_decide) v(cmp_decide) v(inp_kick) i(vmeter)
+ v(xdecide.pa) v(xdecide.pb) v(xdecide.da) v(xdecide.db)
+ v(xdecide.a_inp_n) v(xdecide.a_inp_p) v(xdecide.a_inm_n) v(xdecide.a_inm_p)
+ v(xdecide.b_inp_n) v(xdecide.b_inp_p) v(xdecide.b_inm_n) v(xdecide.b_inm_p)
tran 0.05n 1600n
let half = v(vdd)[0] / 2

* Time each decision from the strobe
meas tran delay_straight_up trig v(strobe_decide) val=$&half rise=2 targ v(cmp_decide) val=$&half cross=1 td=350n
meas tran delay_straight_down trig v(strobe_decide) val=$&half rise=3 targ v(cmp_decide) val=$&half cross=1 td=550n
meas tran delay_swapped_up trig v(strobe_decide) val=$&half rise=4 targ v(cmp_decide) val=$&half cross=1 td=750n
meas tran delay_swapped_down trig v(strobe_decide) val=$&half rise=5 targ v(cmp_decide) val=$&half cross=1 td=950n
let delay_a = 0.5 * (delay_straight_up + delay_straight_down + abs(delay_straight_up - delay_straight_down))
let delay_b = 0.5 * (delay_swapped_up + delay_swapped_down + abs(delay_swapped_up - delay_swapped_down))
let delay_max_ns = 0.5 * (delay_a + delay_b + abs(delay_a - delay_b)) * 1e9

* Count wrong decisions
meas tran cmp_straight_up find v(cmp_decide) at=395n
meas tran cmp_straight_down find v(cmp_decide) at=595n
meas tran cmp_swapped_down find v(cmp_decide) at=795n
meas tran cmp_swapped_up find v(cmp_decide) at=995n
meas tran cmp_long find v(cmp_decide) at=1195n
let wrong = (cmp_straight_up lt half) + (cmp_straight_down gt half) + (cmp_swapped_down lt half)
let wrong = wrong + (cmp_swapped_up gt half) + (cmp_long lt half)

* Compare the preamplifier output 50 ns and 150 ns into a hold
let preamp_diff = v(xdecide.db) - v(xdecide.da)
let preamp_in = v(xdecide.pa) - v(xdecide.pb)
meas tran diff_50 find preamp_diff at=349.9n
meas tran diff_150 find preamp_diff at=1149.9n
meas tran in_50 find preamp_in at=349.9n
let preamp_gain = diff_50 / in_50
let settle_error_uv = (diff_150 - diff_50) / preamp_gain * 1e6

* Time the break before make of each input gate change
* A gate's drive is the larger of its NMOS gate and vdd minus its PMOS gate. The gap runs
* from the drive of the gate turning off falling through half to that of the other rising.
let vsupply = v(vdd)[0]
let a_inp_nd = v(xdecide.a_inp_n)
let a_inp_pd = vsupply - v(xdecide.a_inp_p)
let a_inp_drive = 0.5 * (a_inp_nd + a_inp_pd + abs(a_inp_nd - a_inp_pd))
let a_inm_nd = v(xdecide.a_inm_n)
let a_inm_pd = vsupply - v(xdecide.a_inm_p)
let a_inm_drive = 0.5 * (a_inm_nd + a_inm_pd + abs(a_inm_nd - a_inm_pd))
let b_inp_nd = v(xdecide.b_inp_n)
let b_inp_pd = vsupply - v(xdecide.b_inp_p)
let b_inp_drive = 0.5 * (b_inp_nd + b_inp_pd + abs(b_inp_nd - b_inp_pd))
let b_inm_nd = v(xdecide.b_inm_n)
let b_inm_pd = vsupply - v(xdecide.b_inm_p)
let b_inm_drive = 0.5 * (b_inm_nd + b_inm_pd + abs(b_inm_nd - b_inm_pd))
meas tran enable_off when a_inm_drive=$&half fall=1 td=15n
meas tran enable_on when a_inp_drive=$&half rise=1 td=15n
meas tran swap_a_off when a_inp_drive=$&half fall=1 td=615n
meas tran swap_a_on when a_inm_drive=$&half rise=1 td=615n
meas tran swap_b_off when b_inm_drive=$&half fall=1 td=615n
meas tran swap_b_on when b_inp_drive=$&half rise=1 td=615n
meas tran unswap_a_off when a_inm_drive=$&half fall=1 td=955n
meas tran unswap_a_on when a_inp_drive=$&half rise=1 td=955n
meas tran unswap_b_off when b_inp_drive=$&half fall=1 td=955n
meas tran unswap_b_on when b_inm_drive=$&half rise=1 td=955n
meas tran disable_off when a_inp_drive=$&half fall=1 td=1205n
meas tran disable_on when a_inm_drive=$&half rise=1 td=1205n
let gap = vector(6)
let gap[0] = enable_on - enable_off
let gap[1] = swap_a_on - swap_a_off
let gap[2] = swap_b_on - swap_b_off
let gap[3] = unswap_a_on - unswap_a_off
let gap[4] = unswap_b_on - unswap_b_off
let gap[5] = disable_on - disable_off
let bbm_gap_ns = vecmin(gap) * 1e9

* Average the supply current enabled and idle
meas tran i_enabled avg i(vmeter) from=200n to=1000n
meas tran i_idle avg i(vmeter) from=1400n to=1600n
let i_enabled_ua = i_enabled * 1e6
let i_idle_ua = i_idle * 1e6

* Read the kick on the floating 2 pF around strobes 2 (straight) and 4 (swapped)
* Measure in mV from 0.6 V, since meas keeps seven digits of its result.
let kick = (v(inp_kick) - 0.6) * 1e3
meas tran enable_before find kick at=19n
meas tran enable_after find kick at=100n
meas tran before_2 find kick at=349n
meas tran high_2 max kick from=349n to=450n
meas tran low_2 min kick from=349n to=450n
meas tran after_2 find kick at=500n
meas tran swap_before find kick at=610n
meas tran swap_after find kick at=649n
meas tran before_4 find kick at=749n
meas tran high_4 max kick from=749n to=850n
meas tran low_4 min kick from=749n to=850n
meas tran after_4 find kick at=900n
let rise_2 = high_2 - before_2
let fall_2 = before_2 - low_2
let rise_4 = high_4 - before_4
let fall_4 = before_4 - low_4
let kick_peak_mv = 0.5 * (rise_2 + fall_2 + abs(rise_2 - fall_2))
let kick_peak_swapped_mv = 0.5 * (rise_4 + fall_4 + abs(rise_4 - fall_4))
let kick_net_uv = (after_2 - before_2) * 1e3
let kick_net_swapped_uv = (after_4 - before_4) * 1e3
let enable_kick_uv = (enable_after - enable_before) * 1e3
let swap_kick_uv = (swap_after - swap_before) * 1e3

echo "wrong_decisions = $&wrong"
echo "bbm_gap_ns = $&bbm_gap_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "preamp_gain = $&preamp_gain"
echo "settle_error_uv = $&settle_error_uv"
echo "i_enabled_ua = $&i_enabled_ua"
echo "i_idle_ua = $&i_idle_ua"
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_net_uv = $&kick_net_uv"
echo "kick_peak_swapped_mv = $&kick_peak_swapped_mv"
echo "kick_net_swapped_uv = $&kick_net_swapped_uv"
echo "enable_kick_uv = $&enable_kick_uv"
echo "swap_kick_uv = $&swap_kick_uv"
.endc
.end
