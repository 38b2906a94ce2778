muxsampler model parameters: comparator offset
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and bias
Vdd vdd 0 {vdd}
Xbias vbp vbn vdd 0 bias

* Enable from the start, inputs straight, one strobe at 30 ns
Vstrobe strobe_source 0 PULSE(0 {vdd} 30n 0.2n 0.2n 48n 200n)
Xstrobe strobe strobe_source vdd 0 sg13g2_buf_1
Xenable enable vdd vdd 0 sg13g2_buf_1
Xswap swap 0 vdd 0 sg13g2_buf_1

* out from 200 Ohm into 2 pF, vref from 100 Ohm
Vvref vref_source 0 0.6
Rvref vref_source inm 100
Xcvref inm 0 cap_cmim w=20u l=20u
Vout out_base 0 0.6
Vdiff out_source out_base 0
Rout out_source inp 200
Xcout inp 0 cap_cmim w=36.5u l=36.5u
Xdut inp inm enable swap strobe vbp cmp vdd 0 comparator
Xload cmp_b cmp vdd 0 sg13g2_inv_1

* Shunt every node with 1 TOhm, as the comparator block deck does: without it
* the operating point can fail at ss_cold on the bias core.
.option method=gear rshunt=1e12

.control
set num_threads=1
set result = comparator.out
echo "* comparator" > $result
let decision = 0
let low = -0.02
let high = 0.02
let middle = 0
let half = 0
let decision_low = 0
let decision_high = 0
let step = 0
let cmp_offset = 0

* Read the decision 30 ns after the strobe, and the bias current once
save v(vdd) v(cmp) @n.xbias.xmref.nsg13_lv_pmos[ids]
alter vdiff dc = $&low
tran 0.1n 60n
let half = v(vdd)[0] / 2
meas tran cmp_end find v(cmp) at=60n
let decision_low = cmp_end gt half
meas tran bias_end find @n.xbias.xmref.nsg13_lv_pmos[ids] at=60n
let ibias = abs(bias_end)
echo "ibias = $&ibias" >> $result
destroy all
alter vdiff dc = $&high
tran 0.1n 60n
meas tran cmp_end find v(cmp) at=60n
let decision_high = cmp_end gt half
destroy all

* Halve the interval around the trip point
if decision_low = decision_high
  echo "comparator: no trip point between -20 mV and 20 mV"
else
  while step < 12
    let middle = (low + high) / 2
    alter vdiff dc = $&middle
    tran 0.1n 60n
    meas tran cmp_end find v(cmp) at=60n
    let decision = cmp_end gt half
    destroy all
    if decision = decision_high
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let cmp_offset = (low + high) / 2
  echo "cmp_offset = $&cmp_offset" >> $result
end
.endc
.end
