track-and-hold: S_cal settling and hold-step settling
* corners: tt ss_hot ss_cold ff_cold
.include netlist/pad_esd.spice
.include netlist/bootswitch.spice
.include netlist/sampcap.spice
.include netlist/th_switches.spice
.include netlist/amp.spice
.include netlist/bias.spice
.include netlist/trimdac.spice

* Supplies and references
* The park level of th_switches (its vref port) has its own source, so the
* hold step from 0.3 V to 0.9 V can be run as well as the normal one from vref.
Vdd vdd 0 {vdd}
Vvcm vcm 0 0.3
Vvref vref 0 0.6
Vpark park 0 0.6

* Input through 1 kOhm and the pad
Vin source 0 0.9
Rsource source pad 1k
Xpad pad in0 vdd 0 pad_esd

* Phases through standard cells
* Cycle 1 tracks the input, cycle 2 tracks vref through S_cal, cycle 3 tracks
* the input again and its hold is stretched to 450 ns for the final value.
Vtrack track_source 0 pwl(0 0 1n 0 1.1n {vdd} 48n {vdd} 48.1n 0
+ 101n 0 101.1n {vdd} 148n {vdd} 148.1n 0 201n 0 201.1n {vdd} 248n {vdd} 248.1n 0)
Vearly early_source 0 pwl(0 0 1n 0 1.1n {vdd} 47.5n {vdd} 47.6n 0
+ 101n 0 101.1n {vdd} 147.5n {vdd} 147.6n 0 201n 0 201.1n {vdd} 247.5n {vdd} 247.6n 0)
Vhold hold_source 0 pwl(0 0 48.5n 0 48.6n {vdd} 100n {vdd} 100.1n 0
+ 148.5n 0 148.6n {vdd} 200n {vdd} 200.1n 0 248.5n 0 248.6n {vdd})
Vmux mux_source 0 pwl(0 0 1n 0 1.1n {vdd} 48n {vdd} 48.1n 0 201n 0 201.1n {vdd} 248n {vdd} 248.1n 0)
Vcal cal_source 0 pwl(0 0 101n 0 101.1n {vdd} 148n {vdd} 148.1n 0)
Xfb fb track_source vdd 0 sg13g2_buf_2
Xfb_b fb_b track_source vdd 0 sg13g2_inv_2
Xbp bp early_source vdd 0 sg13g2_buf_2
Xsum sum hold_source vdd 0 sg13g2_buf_4
Xsum_b sum_b hold_source vdd 0 sg13g2_inv_4
Xen0 en0 mux_source vdd 0 sg13g2_buf_2
Xen0_b en0_b mux_source vdd 0 sg13g2_inv_2
Xcal cal cal_source vdd 0 sg13g2_buf_2
Xcal_b cal_b cal_source vdd 0 sg13g2_inv_2

* Channel
Xmux in0 a en0 en0_b vdd 0 bootswitch
Xflip out a sum sum_b vdd 0 bootswitch
Xcs a x sampcap
Xths a x inn out vcm park bp sum sum_b fb fb_b cal cal_b vdd 0 th_switches

* Amplifier, bias and trim at mid-scale
Xamp vcm inn out fold_a fold_b vbn vdd 0 amp
Xbias vbp vbn vdd 0 bias
Xlow trim_low vdd 0 sg13g2_tielo
Xhigh trim_high vdd 0 sg13g2_tiehi
Xtrim trim_low trim_low trim_low trim_low trim_low trim_low trim_high vref fold_a fold_b vbn vdd 0 trimdac
Xload out 0 cap_cmim w=36.5u l=36.5u

.option method=gear reltol=1e-4

.control
save v(vdd) v(park) v(sum) v(cal) v(a) v(out) @n.xbias.xmref.nsg13_lv_pmos[ids]
let cal_settle_ns = 0
let cal_error_uv = 0
let cal_start_v = 0
let settle_0v9_ns = 0
let settle_0v3_ns = 0
let settle_step_ns = 0
let error40_0v9_uv = 0
let error40_0v3_uv = 0
let error40_step_uv = 0
let held_0v9_mv = 0
let held_0v3_mv = 0
let ibias_ua = 0

* Run three cases: park at vref with 0.9 V and 0.3 V inputs, park at 0.3 V with 0.9 V
foreach case 1 2 3
  if $case = 1
    alter vin dc=0.9
    alter vpark dc=0.6
  end
  if $case = 2
    alter vin dc=0.3
    alter vpark dc=0.6
  end
  if $case = 3
    alter vin dc=0.9
    alter vpark dc=0.3
  end
  tran 0.02n 450n
  let half = v(vdd)[0] / 2

  * Time the settling of a to 50 uV of the park level in the S_cal track
  * Stop at 147.4 ns, before the early phase ends and S_bp kicks plate a.
  let cal_error = abs(v(a) - v(park)) * 1e6
  meas tran cal_on when v(cal)=$&half rise=1
  meas tran cal_off when v(cal)=$&half fall=1
  meas tran a_start find v(a) at=100.5n
  meas tran cal_last when cal_error=50 fall=last from=101n to=147.4n
  meas tran cal_end find cal_error at=147.4n

  * Time the hold settling to 60 uV of the value at 440 ns
  meas tran hold_on when v(sum)=$&half rise=3
  meas tran out_final find v(out) at=440n
  let hold_error = abs(v(out) - out_final) * 1e6
  meas tran hold_last when hold_error=60 fall=last from=248n to=440n
  let at40 = hold_on + 40n
  meas tran error40 find hold_error at=$&at40
  meas tran iref find @n.xbias.xmref.nsg13_lv_pmos[ids] at=440n

  * Keep the figures of this case
  if $case = 1
    let cal_settle_ns = (cal_last - cal_on) * 1e9
    let cal_error_uv = cal_end
    let cal_start_v = a_start
    let settle_0v9_ns = (hold_last - hold_on) * 1e9
    let error40_0v9_uv = error40
    let held_0v9_mv = (out_final - 0.9) * 1e3
    let ibias_ua = abs(iref) * 1e6
  end
  if $case = 2
    let settle_0v3_ns = (hold_last - hold_on) * 1e9
    let error40_0v3_uv = error40
    let held_0v3_mv = (out_final - 0.3) * 1e3
  end
  if $case = 3
    let settle_step_ns = (hold_last - hold_on) * 1e9
    let error40_step_uv = error40
  end
  destroy all
end

echo "cal_start_v = $&cal_start_v"
echo "cal_settle_ns = $&cal_settle_ns"
echo "cal_error_uv = $&cal_error_uv"
echo "settle_0v9_ns = $&settle_0v9_ns"
echo "settle_0v3_ns = $&settle_0v3_ns"
echo "settle_step_ns = $&settle_step_ns"
echo "error40_0v9_uv = $&error40_0v9_uv"
echo "error40_0v3_uv = $&error40_0v3_uv"
echo "error40_step_uv = $&error40_step_uv"
echo "held_error_0v9_mv = $&held_0v9_mv"
echo "held_error_0v3_mv = $&held_0v3_mv"
echo "ibias_ua = $&ibias_ua"
.endc
.end
