clkgen phases, skipped tracks and channel change
* corners: tt ss_hot ss_cold ff_cold
.include netlist/clkgen.spice

* Supply
Vdd vdd 0 {vdd}
Vmeter vdd vdd_clkgen 0

* Clock: rises at 10, 110, 210 ... ns and falls at 60, 160, 260 ... ns
Vclk clk_source 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
Xclk clk clk_source vdd 0 sg13g2_buf_1

* Control changes 0.5 ns after clk edges
* Channel 0 to 1 at the falling edge of 160 ns, cal after the rising edge of
* 210 ns, skipped tracks at 310 ns (with a strobe) and 510 ns (without), cal
* released at 560 ns.
Vch0 ch0_source 0 pwl(0 {vdd} 160.5n {vdd} 160.7n 0)
Vch1 ch1_source 0 pwl(0 0 160.5n 0 160.7n {vdd})
Vcal cal_source 0 pwl(0 0 210.5n 0 210.7n {vdd} 560.5n {vdd} 560.7n 0)
Vskip skip_source 0 pwl(0 0 260.5n 0 260.7n {vdd} 360.5n {vdd} 360.7n 0
+ 460.5n 0 460.7n {vdd} 560.5n {vdd} 560.7n 0)
Vstrobe_enable strobe_enable_source 0 pwl(0 0 260.5n 0 260.7n {vdd} 360.5n {vdd} 360.7n 0)
Xch0 ch_en0 ch0_source vdd 0 sg13g2_buf_1
Xch1 ch_en1 ch1_source vdd 0 sg13g2_buf_1
Xcal cal cal_source vdd 0 sg13g2_buf_1
Xskip cal_hold skip_source vdd 0 sg13g2_buf_1
Xstrobe_enable strobe_en strobe_enable_source vdd 0 sg13g2_buf_1
Xch2 ch_en2 vdd 0 sg13g2_tielo
Xch3 ch_en3 vdd 0 sg13g2_tielo

Xdut clk cal_hold strobe_en cal ch_en0 ch_en1 ch_en2 ch_en3 trk trk_b bp hold hold_b
+ en0 en0_b en1 en1_b en2 en2_b en3 en3_b calt calt_b strobe vdd_clkgen 0 clkgen

* Switch gate loads
Xl_trk trk 0 cparasitic c=10f
Xl_trk_b trk_b 0 cparasitic c=10f
Xl_bp bp 0 cparasitic c=15f
Xl_hold hold 0 cparasitic c=80f
Xl_hold_b hold_b 0 cparasitic c=80f
Xl_en0 en0 0 cparasitic c=50f
Xl_en0_b en0_b 0 cparasitic c=50f
Xl_en1 en1 0 cparasitic c=50f
Xl_en1_b en1_b 0 cparasitic c=50f
Xl_en2 en2 0 cparasitic c=50f
Xl_en2_b en2_b 0 cparasitic c=50f
Xl_en3 en3 0 cparasitic c=50f
Xl_en3_b en3_b 0 cparasitic c=50f
Xl_calt calt 0 cparasitic c=30f
Xl_calt_b calt_b 0 cparasitic c=30f
Xl_strobe strobe_in strobe vdd 0 sg13g2_buf_1
Xl_strobe_w strobe 0 cparasitic c=5f

.option method=gear reltol=1e-4 rshunt=1e12

.control
tran 0.02n 820n
let half = v(vdd)[0] / 2

* Time the edges around the falling clk edge at 60 ns
meas tran clk_fall when v(clk)=$&half fall=1
meas tran bp_fall when v(bp)=$&half fall=1
meas tran trk_fall when v(trk)=$&half fall=1
meas tran trkb_rise when v(trk_b)=$&half rise=1
meas tran en0_fall when v(en0)=$&half fall=1
meas tran en0b_rise when v(en0_b)=$&half rise=1
meas tran hold_rise when v(hold)=$&half rise=1 td=20n
meas tran holdb_fall when v(hold_b)=$&half fall=1 td=20n

* Time the edges around the rising clk edge at 110 ns
meas tran clk_rise when v(clk)=$&half rise=2
meas tran hold_fall when v(hold)=$&half fall=1 td=100n
meas tran holdb_rise when v(hold_b)=$&half rise=1 td=100n
meas tran bp_rise when v(bp)=$&half rise=1 td=100n
meas tran trk_rise when v(trk)=$&half rise=1 td=100n
meas tran trkb_fall when v(trk_b)=$&half fall=1 td=100n
meas tran en0_rise when v(en0)=$&half rise=1 td=100n
meas tran en0b_fall when v(en0_b)=$&half fall=1 td=100n

* Take the gaps between phases, each edge pair at its closer end
let trk_off = 0.5 * (trk_fall + trkb_rise + abs(trk_fall - trkb_rise))
let hold_on = 0.5 * (hold_rise + holdb_fall - abs(hold_rise - holdb_fall))
let hold_off = 0.5 * (hold_fall + holdb_rise + abs(hold_fall - holdb_rise))
let en0_off = 0.5 * (en0_fall + en0b_rise + abs(en0_fall - en0b_rise))
let trk_on = 0.5 * (trk_rise + trkb_fall - abs(trk_rise - trkb_fall))
let en0_on = 0.5 * (en0_rise + en0b_fall - abs(en0_rise - en0b_fall))
let trk_first = 0.5 * (trk_fall + trkb_rise - abs(trk_fall - trkb_rise))
let gap_bp_trk_ns = (trk_first - bp_fall) * 1e9
let gap_trk_hold_ns = (hold_on - trk_off) * 1e9
let gap_en_hold_ns = (hold_on - en0_off) * 1e9
let gap_hold_bp_ns = (bp_rise - hold_off) * 1e9
let gap_hold_trk_ns = (trk_on - hold_off) * 1e9
let gap_hold_en_ns = (en0_on - hold_off) * 1e9
let delay_clk_bp_ns = (bp_fall - clk_fall) * 1e9
let delay_clk_hold_ns = (hold_rise - clk_fall) * 1e9
let delay_clk_trk_ns = (trk_rise - clk_rise) * 1e9

* Check the channel change made just after the falling edge of 160 ns
meas tran en1_early max v(en1) from=160n to=209n
let both = 0.5 * (v(en0) + v(en1) - abs(v(en0) - v(en1)))
meas tran overlap max both from=0n to=820n
meas tran en1_on find v(en1) at=240n

* Check that cal takes over at the track of 410 ns
meas tran calt_early max v(calt) from=205n to=400n
meas tran en1_cal max v(en1) from=400n to=470n
meas tran calt_on find v(calt) at=440n

* Check the skipped tracks and the strobe
meas tran trk_skip max v(trk) from=300n to=405n
meas tran hold_skip min v(hold) from=280n to=405n
meas tran trk_skip2 max v(trk) from=500n to=605n
meas tran strobe_rise when v(strobe)=$&half rise=1
meas tran strobe_fall when v(strobe)=$&half fall=1
meas tran strobe_idle max v(strobe) from=400n to=820n
let strobe_ns = (strobe_fall - strobe_rise) * 1e9

* Check the release of cal and skip
meas tran trk_after find v(trk) at=640n
meas tran en1_after find v(en1) at=640n
meas tran calt_after find v(calt) at=640n

* Average the supply current over two plain cycles
meas tran i_avg avg i(vmeter) from=610n to=810n
let i_avg_ua = i_avg * 1e6

echo "gap_bp_trk_ns = $&gap_bp_trk_ns"
echo "gap_trk_hold_ns = $&gap_trk_hold_ns"
echo "gap_en_hold_ns = $&gap_en_hold_ns"
echo "gap_hold_bp_ns = $&gap_hold_bp_ns"
echo "gap_hold_trk_ns = $&gap_hold_trk_ns"
echo "gap_hold_en_ns = $&gap_hold_en_ns"
echo "delay_clk_bp_ns = $&delay_clk_bp_ns"
echo "delay_clk_hold_ns = $&delay_clk_hold_ns"
echo "delay_clk_trk_ns = $&delay_clk_trk_ns"
echo "en1_early_v = $&en1_early"
echo "en0_en1_overlap_v = $&overlap"
echo "en1_on_v = $&en1_on"
echo "calt_early_v = $&calt_early"
echo "en1_during_cal_v = $&en1_cal"
echo "calt_on_v = $&calt_on"
echo "trk_skipped_v = $&trk_skip"
echo "hold_skipped_min_v = $&hold_skip"
echo "trk_skipped2_v = $&trk_skip2"
echo "strobe_width_ns = $&strobe_ns"
echo "strobe_idle_v = $&strobe_idle"
echo "trk_after_v = $&trk_after"
echo "en1_after_v = $&en1_after"
echo "calt_after_v = $&calt_after"
echo "i_avg_ua = $&i_avg_ua"
.endc
.end
