comparator decision time for a 1 mV overdrive
* corners: tt ss_hot ss_cold ff_cold
.include netlist/bias.spice
.include netlist/comparator.spice

* Supplies and bias
Vdd vdd 0 {vdd}
Xbias vbp vbn vdd 0 bias

* Strobe, enable and swap through standard cells
* Strobes rise at 150 ns and every 200 ns after, and swap is set from 620 ns to 960 ns.
Vstrobe strobe_source 0 pulse(0 {vdd} 150n 0.2n 0.2n 48n 200n)
Venable enable_source 0 pwl(0 0 20n 0 20.2n {vdd})
Vswap swap_source 0 pwl(0 0 620n 0 620.2n {vdd} 960n {vdd} 960.2n 0)
Xstrobe strobe strobe_source vdd 0 sg13g2_buf_1
Xenable enable enable_source vdd 0 sg13g2_buf_1
Xswap swap swap_source vdd 0 sg13g2_buf_1

* out steps from 0.3 V to 0.6 V -1, +1, -1 and +1 mV before the strobes at 350 ns to 950 ns
* Swapped inputs take the last two, so cmp toggles at every decision.
Vvref vref_source 0 0.6
Rvref vref_source inm 100
Xcvref inm 0 cap_cmim w=20u l=20u
Vout out_source 0 pwl(0 0.3
+ 100n 0.3 100.5n 0.599 200n 0.599 200.5n 0.3 300n 0.3 300.5n 0.601 400n 0.601
+ 400.5n 0.3 500n 0.3 500.5n 0.599 600n 0.599 600.5n 0.3 700n 0.3 700.5n 0.599 800n 0.599
+ 800.5n 0.3 900n 0.3 900.5n 0.601)
Rout out_source inp 200
Xcout inp 0 cap_cmim w=36.5u l=36.5u
Xdut inp inm enable swap strobe vbp cmp vdd 0 comparator
Xload cmp_b cmp vdd 0 sg13g2_inv_1

* Shunt every node with 1 TOhm, as the block deck does: without it the operating
* point fails at ss_cold on the bias core.
.option method=gear reltol=1e-5 vntol=1e-8 rshunt=1e12

.control
save v(vdd) v(strobe) v(cmp)
tran 0.05n 1000n
let half = v(vdd)[0] / 2

* Time each decision from the strobe, and keep the longest
meas tran straight_up trig v(strobe) val=$&half rise=2 targ v(cmp) val=$&half cross=1 td=350n
meas tran straight_down trig v(strobe) val=$&half rise=3 targ v(cmp) val=$&half cross=1 td=550n
meas tran swapped_up trig v(strobe) val=$&half rise=4 targ v(cmp) val=$&half cross=1 td=750n
meas tran swapped_down trig v(strobe) val=$&half rise=5 targ v(cmp) val=$&half cross=1 td=950n
let straight = 0.5 * (straight_up + straight_down + abs(straight_up - straight_down))
let swapped = 0.5 * (swapped_up + swapped_down + abs(swapped_up - swapped_down))
let delay_max_ns = 0.5 * (straight + swapped + abs(straight - swapped)) * 1e9
echo "delay_max_ns = $&delay_max_ns"
.endc
.end
