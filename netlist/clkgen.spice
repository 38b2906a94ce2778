* Track and hold phase generator
.subckt clkgen clk cal_hold strobe_en cal ch_en0 ch_en1 ch_en2 ch_en3 trk trk_b bp hold hold_b
+ en0 en0_b en1 en1_b en2 en2_b en3 en3_b calt calt_b strobe vdd vss

* buffer the clock
Xclk_buf clk_i clk vdd vss sg13g2_buf_1
Xclk_inv clk_n clk_i vdd vss sg13g2_inv_1

* sample cal_hold and strobe_en while clk is low
Xskip_latch skip cal_hold clk_n vdd vss sg13g2_dlhq_1
Xstrobe_latch strobe_armed strobe_en clk_n vdd vss sg13g2_dlhq_1

* request a track unless skipped
Xreq req skip clk_i vdd vss sg13g2_nor2b_1
Xreq_inv req_b req vdd vss sg13g2_inv_1

* Cross-couple the two sides through delay cells: a phase starts only after
* the other phase's output has switched and the delay cells have passed,
* 0.5 ns at ff_cold.
Xtrack_nor track_start req_b hold_fb vdd vss sg13g2_nor2_1
Xhold_nor hold_start req trk_fb vdd vss sg13g2_nor2_1
Xhold_delay1 hold_fb1 hold vdd vss sg13g2_dlygate4sd3_1
Xhold_delay2 hold_fb2 hold_fb1 vdd vss sg13g2_dlygate4sd3_1
Xhold_delay3 hold_fb hold_fb2 vdd vss sg13g2_dlygate4sd1_1
Xtrk_delay1 trk_fb1 trk vdd vss sg13g2_dlygate4sd3_1
Xtrk_delay2 trk_fb trk_fb1 vdd vss sg13g2_dlygate4sd3_1

* drive the early phase
Xbp_buf bp track_start vdd vss sg13g2_buf_2

* delay the track phase behind the early phase
Xtrack_delay1 track_late1 track_start vdd vss sg13g2_dlygate4sd3_1
Xtrack_delay2 track_late2 track_late1 vdd vss sg13g2_dlygate4sd3_1
Xtrack_delay3 track_late track_late2 vdd vss sg13g2_dlygate4sd2_1
Xtrk_buf trk track_late vdd vss sg13g2_buf_2
Xtrk_inv trk_b track_late vdd vss sg13g2_inv_2

* drive the hold phase
Xhold_buf hold hold_start vdd vss sg13g2_buf_4
Xhold_inv hold_b hold_start vdd vss sg13g2_inv_4

* Latch channel enables and cal only while hold_start is high, so a change
* made at the falling clk edge reaches the switches at the next track.
Xcal_latch cal_held cal hold_start vdd vss sg13g2_dlhq_1
Xch0_latch ch_held0 ch_en0 hold_start vdd vss sg13g2_dlhq_1
Xch1_latch ch_held1 ch_en1 hold_start vdd vss sg13g2_dlhq_1
Xch2_latch ch_held2 ch_en2 hold_start vdd vss sg13g2_dlhq_1
Xch3_latch ch_held3 ch_en3 hold_start vdd vss sg13g2_dlhq_1

* select a channel unless calibrating
Xsel0 sel0 cal_held ch_held0 vdd vss sg13g2_nor2b_1
Xsel1 sel1 cal_held ch_held1 vdd vss sg13g2_nor2b_1
Xsel2 sel2 cal_held ch_held2 vdd vss sg13g2_nor2b_1
Xsel3 sel3 cal_held ch_held3 vdd vss sg13g2_nor2b_1

* gate channel and calibration switches with the track phase
Xen0_nand en0_n track_late sel0 vdd vss sg13g2_nand2_1
Xen0_inv en0 en0_n vdd vss sg13g2_inv_2
Xen0_buf en0_b en0_n vdd vss sg13g2_buf_2
Xen1_nand en1_n track_late sel1 vdd vss sg13g2_nand2_1
Xen1_inv en1 en1_n vdd vss sg13g2_inv_2
Xen1_buf en1_b en1_n vdd vss sg13g2_buf_2
Xen2_nand en2_n track_late sel2 vdd vss sg13g2_nand2_1
Xen2_inv en2 en2_n vdd vss sg13g2_inv_2
Xen2_buf en2_b en2_n vdd vss sg13g2_buf_2
Xen3_nand en3_n track_late sel3 vdd vss sg13g2_nand2_1
Xen3_inv en3 en3_n vdd vss sg13g2_inv_2
Xen3_buf en3_b en3_n vdd vss sg13g2_buf_2
Xcalt_nand calt_n track_late cal_held vdd vss sg13g2_nand2_1
Xcalt_inv calt calt_n vdd vss sg13g2_inv_2
Xcalt_buf calt_b calt_n vdd vss sg13g2_buf_2

* strobe the comparator through a skipped track
Xstrobe_and strobe_n clk_i skip strobe_armed vdd vss sg13g2_nand3_1
Xstrobe_inv strobe strobe_n vdd vss sg13g2_inv_2

* wire loads
Xw_track_start track_start vss cparasitic c=2f
Xw_track_late track_late vss cparasitic c=4f
Xw_hold_start hold_start vss cparasitic c=4f
Xw_req req vss cparasitic c=1f
.ends clkgen
