muxsampler model parameters: comparator delay and kick
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and bias
Vdd vdd 0 {vdd}
Xbias vbp vbn vdd 0 bias

* Strobes at 50 ns, 150 ns and 250 ns, enabled from the start, inputs straight
Vstrobe strobe_source 0 PULSE(0 {vdd} 50n 0.2n 0.2n 48n 100n)
Xstrobe_decide strobe_decide strobe_source vdd 0 sg13g2_buf_1
Xenable_decide enable_decide vdd vdd 0 sg13g2_buf_1
Xswap_decide swap_decide 0 vdd 0 sg13g2_buf_1
Xstrobe_kick strobe_kick strobe_source vdd 0 sg13g2_buf_1
Xenable_kick enable_kick vdd vdd 0 sg13g2_buf_1
Xswap_kick swap_kick 0 vdd 0 sg13g2_buf_1

* Decision: out at vref -1 mV, +1 mV, -1 mV, changed after each strobe falls
Vvref_decide vref_decide_source 0 0.6
Rvref_decide vref_decide_source inm_decide 100
Xcvref_decide inm_decide 0 cap_cmim w=20u l=20u
Vout out_source 0 PWL(0 0.599 105n 0.599 105.5n 0.601 205n 0.601 205.5n 0.599)
Rout out_source inp_decide 200
Xcout inp_decide 0 cap_cmim w=36.5u l=36.5u
Xdecide inp_decide inm_decide enable_decide swap_decide strobe_decide vbp cmp_decide vdd 0 comparator
Xload_decide cmp_decide_b cmp_decide vdd 0 sg13g2_inv_1

* Kick: out floats on 2 pF through 100 MOhm, so every kick charge stays on it
Vvref_kick vref_kick_source 0 0.6
Rvref_kick vref_kick_source inm_kick 100
Xcvref_kick inm_kick 0 cap_cmim w=20u l=20u
Vout_kick out_kick_source 0 0.601
Rout_kick out_kick_source inp_kick 100meg
Xcout_kick inp_kick 0 cap_cmim w=36.5u l=36.5u
Xkick inp_kick inm_kick enable_kick swap_kick strobe_kick vbp cmp_kick vdd 0 comparator
Xload_kick cmp_kick_b cmp_kick vdd 0 sg13g2_inv_1

* Tighten the tolerances as the comparator block deck does, because the kick is tens
* of uV on 0.6 V, below what reltol 3e-4 resolves. Shunt every node with 1 TOhm:
* without it the operating point fails at ss_cold on the bias core.
.option method=gear reltol=1e-5 vntol=1e-8 rshunt=1e12

.control
set num_threads=1
set result = strobe.out
echo "* strobe" > $result
save v(vdd) v(strobe_decide) v(cmp_decide) v(inp_kick) @n.xbias.xmref.nsg13_lv_pmos[ids]
tran 0.1n 300n
let half = v(vdd)[0] / 2

* Time the rising and the falling decision from the strobe
meas tran delay_up trig v(strobe_decide) val=$&half rise=2 targ v(cmp_decide) val=$&half cross=1 td=150n
meas tran delay_down trig v(strobe_decide) val=$&half rise=3 targ v(cmp_decide) val=$&half cross=1 td=250n
let cmp_delay = 0.5 * (delay_up + delay_down + abs(delay_up - delay_down))
echo "cmp_delay = $&cmp_delay" >> $result

* Largest excursion of out while the second strobe is high, and what it leaves after it
let kick = v(inp_kick) - 0.601
meas tran kick_before find kick at=149n
meas tran kick_high max kick from=149n to=249n
meas tran kick_low min kick from=149n to=249n
meas tran kick_after find kick at=249n
let rise = kick_high - kick_before
let fall = kick_before - kick_low
let cmp_kick = rise
if fall > rise
  let cmp_kick = -fall
end
let cmp_kick_net = kick_after - kick_before
echo "cmp_kick = $&cmp_kick" >> $result
echo "cmp_kick_net = $&cmp_kick_net" >> $result

* bias current
meas tran bias_end find @n.xbias.xmref.nsg13_lv_pmos[ids] at=299n
let ibias = abs(bias_end)
echo "ibias = $&ibias" >> $result
.endc
.end
