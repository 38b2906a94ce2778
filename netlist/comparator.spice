* Preamplified StrongARM comparator
.subckt comparator inp inm en swap strobe vbp cmp vdd vss

* decode input selection
Xen_inv en_b en vdd vss sg13g2_inv_1
Xswap_inv swap_b swap vdd vss sg13g2_inv_1
Xsel_a a_sel_b en swap_b vdd vss sg13g2_nand2_1
Xsel_b b_sel_b en swap vdd vss sg13g2_nand2_1
Xsel_a_inv a_sel a_sel_b vdd vss sg13g2_inv_1
Xsel_b_inv b_sel b_sel_b vdd vss sg13g2_inv_1

* Make the input gates break before make: each side turns on only after the
* other's NMOS gate is low, so inp is never shorted to inm.
Xa_inp_nor a_inp_r a_sel_b a_inm_n vdd vss sg13g2_nor2_1
Xa_inp_inv a_inp_p a_inp_r vdd vss sg13g2_inv_1
Xa_inp_buf a_inp_n a_inp_p vdd vss sg13g2_inv_1
Xa_inm_nor a_inm_r a_sel a_inp_n vdd vss sg13g2_nor2_1
Xa_inm_inv a_inm_p a_inm_r vdd vss sg13g2_inv_1
Xa_inm_buf a_inm_n a_inm_p vdd vss sg13g2_inv_1
Xb_inp_nor b_inp_r b_sel_b b_inm_n vdd vss sg13g2_nor2_1
Xb_inp_inv b_inp_p b_inp_r vdd vss sg13g2_inv_1
Xb_inp_buf b_inp_n b_inp_p vdd vss sg13g2_inv_1
Xb_inm_nor b_inm_r b_sel b_inp_n vdd vss sg13g2_nor2_1
Xb_inm_inv b_inm_p b_inm_r vdd vss sg13g2_inv_1
Xb_inm_buf b_inm_n b_inm_p vdd vss sg13g2_inv_1

* Size the input and swap gates for 2 kOhm at 0.6 V at ss_cold, where a
* minimum gate is 76 kOhm; long NMOS and 0.2 um PMOS have the lowest threshold.
XMa_inp_n inp a_inp_n pa vss sg13_lv_nmos w=8u l=0.5u ng=2 ; 3 kOhm at 0.6 V ss_cold
XMa_inp_p inp a_inp_p pa vdd sg13_lv_pmos w=8u l=0.2u ng=2 ; 6 kOhm at 0.6 V ss_cold
XMa_inm_n inm a_inm_n pa vss sg13_lv_nmos w=8u l=0.5u ng=2 ; same as the inp gate
XMa_inm_p inm a_inm_p pa vdd sg13_lv_pmos w=8u l=0.2u ng=2 ; same as the inp gate
XMb_inp_n inp b_inp_n pb vss sg13_lv_nmos w=8u l=0.5u ng=2 ; same as side a
XMb_inp_p inp b_inp_p pb vdd sg13_lv_pmos w=8u l=0.2u ng=2 ; same as side a
XMb_inm_n inm b_inm_n pb vss sg13_lv_nmos w=8u l=0.5u ng=2 ; same as side a
XMb_inm_p inm b_inm_p pb vdd sg13_lv_pmos w=8u l=0.2u ng=2 ; same as side a

* tail bias from vbp
XMbias_ref bias_d vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; copy of the bias reference, 10 uA
XMbias_sw bias_n en_b bias_d vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; low drop in series with the copy
XMbias_dio bias_n bias_n vss vss sg13_lv_nmos w=2u l=2u ng=1 ; long L for tail matching
XMbias_off bias_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds the tail off while idle
XMtail1 tail bias_n vss vss sg13_lv_nmos w=2u l=2u ng=1 ; 10 uA each, 40 uA for a 3 ns output pole
XMtail2 tail bias_n vss vss sg13_lv_nmos w=2u l=2u ng=1 ; repeated instance for matching
XMtail3 tail bias_n vss vss sg13_lv_nmos w=2u l=2u ng=1 ; repeated instance for matching
XMtail4 tail bias_n vss vss sg13_lv_nmos w=2u l=2u ng=1 ; repeated instance for matching

* input pair, four fingers a side
XMin_a1 ca pa tail vss sg13_lv_nmos w=10u l=1u ng=1 ; W*L 40 um2 a side for 0.9 mV sigma
XMin_a2 ca pa tail vss sg13_lv_nmos w=10u l=1u ng=1 ; W/L 40 keeps 20 uA near weak inversion
XMin_a3 ca pa tail vss sg13_lv_nmos w=10u l=1u ng=1 ; repeated instance for matching
XMin_a4 ca pa tail vss sg13_lv_nmos w=10u l=1u ng=1 ; repeated instance for matching
XMin_b1 cb pb tail vss sg13_lv_nmos w=10u l=1u ng=1 ; repeated instance for matching
XMin_b2 cb pb tail vss sg13_lv_nmos w=10u l=1u ng=1 ; repeated instance for matching
XMin_b3 cb pb tail vss sg13_lv_nmos w=10u l=1u ng=1 ; repeated instance for matching
XMin_b4 cb pb tail vss sg13_lv_nmos w=10u l=1u ng=1 ; repeated instance for matching

* Cascode the pair with gates on vdd: the latch kick then stops at the
* cascode source instead of reaching inp through the input Cgd.
XMcas_a da vdd ca vss sg13_lv_nmos w=4u l=2u ng=1 ; W/L 2 keeps ca between the pair and load limits
XMcas_b db vdd cb vss sg13_lv_nmos w=4u l=2u ng=1 ; same as side a
XRload_a vdd da vss rppd w=0.5u l=33.5u ; 17.5 kOhm, 0.35 V drop, gain 5.5 to 8.4
XRload_b vdd db vss rppd w=0.5u l=33.5u ; same as side a

* Load the preamplifier outputs so the latch tail step kicks them by tens of
* mV, not 0.3 V, which would push the cascodes into triode.
XCkick_a da vss cap_cmim w=11.5u l=11.5u ; 200 fF, 3.8 ns with the load
XCkick_b db vss cap_cmim w=11.5u l=11.5u ; same as side a

* strobe drivers
Xstrobe_buf1 strobe_m strobe vdd vss sg13g2_buf_1
Xstrobe_buf2 clk_latch strobe_m vdd vss sg13g2_buf_4

* StrongARM latch
XMl_tail lt clk_latch vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; fast pull when strobe rises
XMl_in_a xa db lt vss sg13_lv_nmos w=4u l=0.5u ng=2 ; 2 um2, offset divided by the preamplifier gain
XMl_in_b xb da lt vss sg13_lv_nmos w=4u l=0.5u ng=2 ; same as side a
XMl_nx_a outn outp xa vss sg13_lv_nmos w=2u l=0.3u ng=1 ; L 0.3 for matching
XMl_nx_b outp outn xb vss sg13_lv_nmos w=2u l=0.3u ng=1 ; same as side a
XMl_px_a outn outp vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 ; L 0.3 for matching
XMl_px_b outp outn vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 ; same as side a
XMl_rst_oa outn clk_latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; reset in under 1 ns
XMl_rst_ob outp clk_latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as side a
XMl_rst_xa xa clk_latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clears the input pair drains
XMl_rst_xb xb clk_latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as side a

* Buffer both latch outputs with equal inverters before the set-reset latch,
* so the latch state puts no Miller load on one side and no memory offset.
Xdec_a dec_a outn vdd vss sg13g2_inv_1
Xdec_b dec_b outp vdd vss sg13g2_inv_1
Xsr_q q dec_b qb vdd vss sg13g2_nor2_1
Xsr_qb qb dec_a q vdd vss sg13g2_nor2_1
Xout_buf cmp q vdd vss sg13g2_buf_2

* wire loads
Xw_pa pa vss cparasitic c=4f
Xw_pb pb vss cparasitic c=4f
Xw_da da vss cparasitic c=3f
Xw_db db vss cparasitic c=3f
Xw_outp outp vss cparasitic c=2f
Xw_outn outn vss cparasitic c=2f
Xw_inp inp vss cparasitic c=5f
.ends comparator
