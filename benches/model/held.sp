muxsampler model parameters: held error and slewing
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and references
Vdd vdd 0 {vdd}
Vvcm vcm 0 0.3
Vvref vref 0 0.6

* Input through 1 kOhm and the pad, three cycles a level, changed just before a track
Vin source 0 PWL(0 0.6 98n 0.6 98.2n 0.3 398n 0.3 398.2n 0.45
+ 698n 0.45 698.2n 0.6 998n 0.6 998.2n 0.75 1298n 0.75 1298.2n 0.9)
Rsource source pad 1k
Xpad pad in0 vdd 0 pad_esd

* Phases through standard cells, 100 ns a cycle
* Track from 1 ns to 48 ns, early phase ending 0.5 ns before it, hold from 48.5 ns to 100 ns
Vtrack track_source 0 PULSE(0 {vdd} 1n 0.1n 0.1n 46.9n 100n)
Vearly early_source 0 PULSE(0 {vdd} 1n 0.1n 0.1n 46.4n 100n)
Vhold hold_source 0 PULSE(0 {vdd} 48.5n 0.1n 0.1n 51.4n 100n)
Xfb fb track_source vdd 0 sg13g2_buf_2
Xfb_b fb_b track_source vdd 0 sg13g2_inv_2
Xbp bp early_source vdd 0 sg13g2_buf_2
Xsum sum hold_source vdd 0 sg13g2_buf_4
Xsum_b sum_b hold_source vdd 0 sg13g2_inv_4
Xen0 en0 track_source vdd 0 sg13g2_buf_2
Xen0_b en0_b track_source vdd 0 sg13g2_inv_2

* channel with S_cal off
Xmux in0 a en0 en0_b vdd 0 bootswitch
Xflip out a sum sum_b vdd 0 bootswitch
Xcs a x sampcap
Xths a x inn out vcm vref bp sum sum_b fb fb_b 0 vdd vdd 0 th_switches

* amplifier, bias and trim at mid-scale
Xamp vcm inn out fold_a fold_b vbn vdd 0 amp
Xbias vbp vbn vdd 0 bias
Xtrim 0 0 0 0 0 0 vdd vref fold_a fold_b vbn vdd 0 trimdac
Xload out 0 cap_cmim w=36.5u l=36.5u

* Resolve the held error to a few uV: its curvature over the range sets the model's
* second harmonic, and reltol 3e-4 leaves tens of uV in a held sample.
.option method=gear reltol=1e-5

.control
set num_threads=1
set result = held.out
echo "* held" > $result
save v(out) v(source) @n.xbias.xmref.nsg13_lv_pmos[ids]
tran 0.1n 1600n
let held = v(out) - v(source)

* Read the last hold of each level 3 ns before the next track, as the SAR does
foreach cycle 3 6 9 12 15
  let read = $cycle * 100n + 97n
  meas tran level find v(source) at=$&read
  meas tran v_held find held at=$&read
  echo "v_held@$&level = $&v_held" >> $result
end

* Slew from the park level, between 20% and 80% of the step
foreach cycle 1 13
  let start = $cycle * 100n + 48n
  let read = $cycle * 100n + 97n
  meas tran park find v(out) at=$&start
  meas tran final find v(out) at=$&read
  let low_mark = park + 0.2 * (final - park)
  let high_mark = park + 0.8 * (final - park)
  meas tran t_low when v(out)=$&low_mark cross=1 from=$&start
  meas tran t_high when v(out)=$&high_mark cross=1 from=$&start
  let slew = abs(0.6 * (final - park) / (t_high - t_low))
  if $cycle = 1
    echo "slew_down = $&slew" >> $result
  else
    echo "slew_up = $&slew" >> $result
  end
end

* bias current
meas tran bias_end find @n.xbias.xmref.nsg13_lv_pmos[ids] at=597n
let ibias = abs(bias_end)
echo "ibias = $&ibias" >> $result
.endc
.end
