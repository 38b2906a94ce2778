* Preamplified StrongARM comparator
.subckt comparator inp inm en swap strobe vbp cmp vdd vss

* invert enable and swap
XMen_b_n en_b en vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; unit inverter
XMen_b_p en_b en vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; unit inverter
XMswap_b_n swap_b swap vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; unit inverter
XMswap_b_p swap_b swap vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; unit inverter

* Make the input gates break before make. A side's inm gate turns on, PMOS
* first, only once the PMOS of its inp gate is off, and its inp gate, NMOS first,
* only once the NMOS of its inm gate is off, so inp is never shorted to inm.
* The opposite assignment put 12% more peak kick on out at ff_cold.

* side a takes inp while en is high and swap low
XMa_inm_p_n1 a_inm_p en_b a_inm_s vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; OAI21, en_b or swap, and a_inp_p
XMa_inm_p_n2 a_inm_p swap a_inm_s vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; OAI21
XMa_inm_p_n3 a_inm_s a_inp_p vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; OAI21
XMa_inm_p_p1 a_inm_t en_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; OAI21
XMa_inm_p_p2 a_inm_p swap a_inm_t vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; OAI21
XMa_inm_p_p3 a_inm_p a_inp_p vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; OAI21
XMa_inm_n_n a_inm_n a_inm_p vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; unit inverter into the NMOS gate
XMa_inm_n_p a_inm_n a_inm_p vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; unit inverter
XMa_inp_n_n1 a_inp_n en_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; NOR3 of en_b, swap and a_inm_n
XMa_inp_n_n2 a_inp_n swap vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; NOR3
XMa_inp_n_n3 a_inp_n a_inm_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; NOR3
XMa_inp_n_p1 a_inp_r1 en_b vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ; three in series, 1.5 times a unit
XMa_inp_n_p2 a_inp_r2 swap a_inp_r1 vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ; NOR3
XMa_inp_n_p3 a_inp_n a_inm_n a_inp_r2 vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ; last input next to the output
XMa_inp_p_n a_inp_p a_inp_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; unit inverter into the PMOS gate
XMa_inp_p_p a_inp_p a_inp_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; unit inverter

* side b takes inp while en and swap are high
XMb_inm_p_n1 b_inm_p en_b b_inm_s vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; OAI21, en_b or swap_b, and b_inp_p
XMb_inm_p_n2 b_inm_p swap_b b_inm_s vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; as side a
XMb_inm_p_n3 b_inm_s b_inp_p vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; as side a
XMb_inm_p_p1 b_inm_t en_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; as side a
XMb_inm_p_p2 b_inm_p swap_b b_inm_t vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; as side a
XMb_inm_p_p3 b_inm_p b_inp_p vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; as side a
XMb_inm_n_n b_inm_n b_inm_p vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; as side a
XMb_inm_n_p b_inm_n b_inm_p vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; as side a
XMb_inp_n_n1 b_inp_n en_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; NOR3 of en_b, swap_b and b_inm_n
XMb_inp_n_n2 b_inp_n swap_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; as side a
XMb_inp_n_n3 b_inp_n b_inm_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; as side a
XMb_inp_n_p1 b_inp_r1 en_b vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ; as side a
XMb_inp_n_p2 b_inp_r2 swap_b b_inp_r1 vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ; as side a
XMb_inp_n_p3 b_inp_n b_inm_n b_inp_r2 vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ; as side a
XMb_inp_p_n b_inp_p b_inp_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; as side a
XMb_inp_p_p b_inp_p b_inp_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; as side a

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

* Drive the latch tail and resets through two inverters, the second as strong
* as the output stage of a buf_4, so clk_latch keeps the edge it was sized with.
XMstrobe_m_n strobe_m strobe vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; first stage of a buf_4
XMstrobe_m_p strobe_m strobe vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=2 ; first stage of a buf_4
XMclk_latch_n clk_latch strobe_m vss vss sg13_lv_nmos w=2.96u l=0.13u ng=2 ; output stage of a buf_4
XMclk_latch_p clk_latch strobe_m vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=2 ; output stage of a buf_4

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
XMdec_a_n dec_a outn vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; unit inverter
XMdec_a_p dec_a outn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; unit inverter
XMdec_b_n dec_b outp vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; unit inverter
XMdec_b_p dec_b outp vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; unit inverter

* set-reset latch of two NOR2
XMsr_q_n1 q dec_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; unit NOR2
XMsr_q_n2 q qb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; unit NOR2
XMsr_q_p1 sr_q_s dec_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; unit NOR2
XMsr_q_p2 q qb sr_q_s vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; unit NOR2
XMsr_qb_n1 qb dec_a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; unit NOR2
XMsr_qb_n2 qb q vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; unit NOR2
XMsr_qb_p1 sr_qb_s dec_a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; unit NOR2
XMsr_qb_p2 qb q sr_qb_s vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; unit NOR2

* output inverter from qb
XMout_n cmp qb vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ; output stage of a buf_2
XMout_p cmp qb vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ; output stage of a buf_2

.ends comparator
