* muxsampler channel
.subckt muxsampler pad0 pad1 pad2 pad3 out vref vcm clk cal cal_hold strobe_en swap
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 ch_en0 ch_en1 ch_en2 ch_en3 cmp vdd vss

* pad protection
Xpad0 pad0 in0 vdd vss pad_esd
Xpad1 pad1 in1 vdd vss pad_esd
Xpad2 pad2 in2 vdd vss pad_esd
Xpad3 pad3 in3 vdd vss pad_esd

* input multiplexer
Xsw0 in0 a en0 en0_b vdd vss bootswitch
Xsw1 in1 a en1 en1_b vdd vss bootswitch
Xsw2 in2 a en2 en2_b vdd vss bootswitch
Xsw3 in3 a en3 en3_b vdd vss bootswitch

* track-and-hold
Xcs a x sampcap
Xth a x inn out vcm vref bp hold hold_b trk trk_b calt calt_b vdd vss th_switches
Xflip out a hold hold_b vdd vss bootswitch

* amplifier, trim and bias
Xamp vcm inn out fold_a fold_b vbn vdd vss amp
Xtrim trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 trim_q6 vref fold_a fold_b vbn vdd vss trimdac
Xbias vbp vbn vdd vss bias

* comparator
Xcmp out vref strobe_en_q swap_q strobe vbp cmp vdd vss comparator

* phases and channel gates
Xclk clk cal_hold strobe_en cal ch_en0 ch_en1 ch_en2 ch_en3 trk trk_b bp hold hold_b
+ en0 en0_b en1 en1_b en2 en2_b en3 en3_b calt calt_b strobe vdd vss clkgen

* buffer the logic into trimdac and comparator
Xbt0 trim_q0 trim0 vdd vss sg13g2_buf_1
Xbt1 trim_q1 trim1 vdd vss sg13g2_buf_1
Xbt2 trim_q2 trim2 vdd vss sg13g2_buf_1
Xbt3 trim_q3 trim3 vdd vss sg13g2_buf_1
Xbt4 trim_q4 trim4 vdd vss sg13g2_buf_1
Xbt5 trim_q5 trim5 vdd vss sg13g2_buf_1
Xbt6 trim_q6 trim6 vdd vss sg13g2_buf_1
Xbswap swap_q swap vdd vss sg13g2_buf_1
Xben strobe_en_q strobe_en vdd vss sg13g2_buf_1

* Add wire loads of the routing between drawn blocks
Xw_a a vss cparasitic c=10f ; plate a to five switches and S_cal
Xw_x x vss cparasitic c=3f ; top plate to S_bp and S_sum
Xw_in0 in0 vss cparasitic c=3f ; pad to switch
Xw_in1 in1 vss cparasitic c=3f ; pad to switch
Xw_in2 in2 vss cparasitic c=3f ; pad to switch
Xw_in3 in3 vss cparasitic c=3f ; pad to switch
Xw_out out vss cparasitic c=3f ; S_flip input
.ends muxsampler
