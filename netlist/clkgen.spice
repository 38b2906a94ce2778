* Track and hold phase generator
.subckt clkgen clk cal_hold strobe_en cal ch_en0 ch_en1 ch_en2 ch_en3 trk trk_b bp hold hold_b
+ en0 en0_b en1 en1_b en2 en2_b en3 en3_b calt calt_b strobe vdd vss

* invert the clock
XMclk_n clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; two latch gates, hold and strobe gates
XMclk_p clk_b clk vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1

* Latch cal_hold and strobe_en while clk is low
* Every latch is a transmission gate into an inverter with a weak inverter fed
* back, so it holds its state however long the clock stops.
XMskip_tn cal_hold clk_b skip vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMskip_tp cal_hold clk skip vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMskip_n skip_b skip vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMskip_p skip_b skip vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMskip_kn skip skip_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; keeper, far weaker than the gate driving cal_hold
XMskip_kp skip skip_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; keeper
XMarm_tn strobe_en clk_b armed vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMarm_tp strobe_en clk armed vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMarm_n armed_b armed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMarm_p armed_b armed vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMarm_kn armed armed_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; keeper
XMarm_kp armed armed_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; keeper

* Start hold once trk has ended, while clk is low or the track is skipped
* The long pull-down device delays hold behind trk_b and behind the channel
* gates, which end one stage after trk_b.
XMhs_nt hold_start_b trk_b hold_stack vss sg13_lv_nmos w=0.15u l=1.8u ng=1 ; slow fall: hold 0.67 ns after the channel gate at ff_cold
XMhs_nc hold_stack clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMhs_ns hold_stack skip vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMhs_pt hold_start_b trk_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMhs_pc hold_start_b clk_b hold_end vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; ends hold right after the rising clk edge
XMhs_ps hold_end skip vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; ends hold right after the rising clk edge

* drive the hold phase
XMhold_n hold hold_start_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 80 fF, five latch gates and the hold_b driver
XMhold_p hold hold_start_b vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 ; 80 fF, five latch gates and the hold_b driver
XMholdb_n hold_b hold vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 80 fF and five latch gates
XMholdb_p hold_b hold vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 ; 80 fF and five latch gates

* Start the early phase once hold has ended
* The long pull-down device sets the gap after hold, and the clk pull-up
* ends the early phase first at the falling clk edge.
XMes_nh early_b hold_b early_stack1 vss sg13_lv_nmos w=0.15u l=2.2u ng=1 ; slow fall: bp 0.65 ns after hold_b at ff_cold
XMes_nc early_stack1 clk early_stack2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMes_ns early_stack2 skip_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMes_pc early_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; bp falls 0.1 ns after clk at tt
XMes_ps early_b skip_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMes_ph early_b hold_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* drive the early phase
XMbp_n bp early_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; sharp sampling edge into 15 fF
XMbp_p bp early_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* end the track after the early phase
XMlate_n late_b bp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMlate_p late_b bp vdd vdd sg13_lv_pmos w=0.3u l=0.7u ng=1 ; slow rise: trk 0.63 ns after bp at ff_cold

* drive trk
XMtrk_n trk late_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 10 fF
XMtrk_p trk late_b vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ; 10 fF
XMtrkb_n trk_b trk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 10 fF and the hold gate
XMtrkb_p trk_b trk vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ; 10 fF and the hold gate

* latch the channel selection in hold
XMcal_tn cal hold cal_held vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcal_tp cal hold_b cal_held vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMcal_n cal_held_b cal_held vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcal_p cal_held_b cal_held vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMcal_kn cal_held cal_held_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; keeper
XMcal_kp cal_held cal_held_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; keeper
XMch0_tn ch_en0 hold ch_held0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMch0_tp ch_en0 hold_b ch_held0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMch0_n ch_held0_b ch_held0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMch0_p ch_held0_b ch_held0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMch0_kn ch_held0 ch_held0_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; keeper
XMch0_kp ch_held0 ch_held0_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; keeper
XMch1_tn ch_en1 hold ch_held1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMch1_tp ch_en1 hold_b ch_held1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMch1_n ch_held1_b ch_held1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMch1_p ch_held1_b ch_held1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMch1_kn ch_held1 ch_held1_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; keeper
XMch1_kp ch_held1 ch_held1_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; keeper
XMch2_tn ch_en2 hold ch_held2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMch2_tp ch_en2 hold_b ch_held2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMch2_n ch_held2_b ch_held2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMch2_p ch_held2_b ch_held2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMch2_kn ch_held2 ch_held2_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; keeper
XMch2_kp ch_held2 ch_held2_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; keeper
XMch3_tn ch_en3 hold ch_held3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMch3_tp ch_en3 hold_b ch_held3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMch3_n ch_held3_b ch_held3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMch3_p ch_held3_b ch_held3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMch3_kn ch_held3 ch_held3_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; keeper
XMch3_kp ch_held3 ch_held3_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; keeper

* track a channel unless calibrating
XMtc_nl track_channel late_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMtc_nc track_channel cal_held vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMtc_pl track_channel late_b track_channel_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; four channel gates
XMtc_pc track_channel_stack cal_held vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; four channel gates

* gate the channel switches
XMen0_nt en0_b track_channel en0_stack vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; 50 fF and the en0 driver
XMen0_ns en0_stack ch_held0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; 50 fF and the en0 driver
XMen0_pt en0_b track_channel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 50 fF and the en0 driver
XMen0_ps en0_b ch_held0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 50 fF and the en0 driver
XMen0_n en0 en0_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; 50 fF
XMen0_p en0 en0_b vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ; 50 fF
XMen1_nt en1_b track_channel en1_stack vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; 50 fF and the en1 driver
XMen1_ns en1_stack ch_held1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; 50 fF and the en1 driver
XMen1_pt en1_b track_channel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 50 fF and the en1 driver
XMen1_ps en1_b ch_held1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 50 fF and the en1 driver
XMen1_n en1 en1_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; 50 fF
XMen1_p en1 en1_b vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ; 50 fF
XMen2_nt en2_b track_channel en2_stack vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; 50 fF and the en2 driver
XMen2_ns en2_stack ch_held2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; 50 fF and the en2 driver
XMen2_pt en2_b track_channel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 50 fF and the en2 driver
XMen2_ps en2_b ch_held2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 50 fF and the en2 driver
XMen2_n en2 en2_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; 50 fF
XMen2_p en2 en2_b vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ; 50 fF
XMen3_nt en3_b track_channel en3_stack vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; 50 fF and the en3 driver
XMen3_ns en3_stack ch_held3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; 50 fF and the en3 driver
XMen3_pt en3_b track_channel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 50 fF and the en3 driver
XMen3_ps en3_b ch_held3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 50 fF and the en3 driver
XMen3_n en3 en3_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; 50 fF
XMen3_p en3 en3_b vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ; 50 fF

* gate the calibration switch
XMcalt_nl calt late_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 30 fF and the calt_b driver
XMcalt_nc calt cal_held_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 30 fF and the calt_b driver
XMcalt_pl calt late_b calt_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 30 fF and the calt_b driver
XMcalt_pc calt_stack cal_held_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 30 fF and the calt_b driver
XMcaltb_n calt_b calt vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 30 fF
XMcaltb_p calt_b calt vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; 30 fF

* Strobe the comparator through a skipped track
* Put the armed_b device next to the output, so clk_b moves little charge onto an idle strobe.
XMstb_nc strobe clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMstb_ns strobe skip_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMstb_na strobe armed_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMstb_pa strobe armed_b strobe_stack1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; comparator strobe buffer
XMstb_ps strobe_stack1 skip_b strobe_stack2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; comparator strobe buffer
XMstb_pc strobe_stack2 clk_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; comparator strobe buffer

* add wire loads
Xw_clk clk_b vss cparasitic c=1f
Xw_hold_start hold_start_b vss cparasitic c=4f
Xw_early early_b vss cparasitic c=2f
Xw_late late_b vss cparasitic c=4f
Xw_track_channel track_channel vss cparasitic c=3f
.ends clkgen
