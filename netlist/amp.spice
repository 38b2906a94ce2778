* Folded-cascode Miller amplifier
.subckt amp inp inn out fold_a fold_b vbn vdd vss

* Filter vbn, whose noise reaches out through the output load's bias
XRF vbn vbf vss rppd w=0.5u l=95u ; 50 kOhm
XCF vbf vss cap_cmim w=25.8u l=25.8u ; 1 pF, 50 ns

* vbt for tail and top sources
XMB1a vbt vbf vss vss sg13_lv_nmos w=1u l=1u ng=1 ; unit copy of vbn, 10 uA at tt
XMB1b vbt vbf vss vss sg13_lv_nmos w=1u l=1u ng=1 ; second unit, 20 uA keeps vbt quick
XMB2 vbt vbt vdd vdd sg13_lv_pmos w=24u l=0.5u ng=12 ; 0.8 uA/um, low Vdsat for the tail

* vsink for folding sinks
XMB3 vsink vbt vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6 ; 10 uA
XMB4 vsink vsink vss vss sg13_lv_nmos w=6u l=1.5u ng=2 ; one ninth of a sink side

* Bypass vsink, because the folding nodes swing at hold start and their kick adds 12 ns at ss_cold.
XCS vsink vss cap_cmim w=36.5u l=36.5u ; 2 pF

* cascode gate replicas
XMB5 vnc vbt vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6 ; 10 uA
XMB6 vnc vnc nstack vss sg13_lv_nmos w=7.5u l=0.5u ng=3 ; cascode density
XMB7 nstack vnc vss vss sg13_lv_nmos w=0.9u l=1u ng=1 ; triode foot, folding nodes at 0.16 V to 0.24 V
XMB8 vpc vbf vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 10 uA
XMB9 vpc vpc pstack vdd sg13_lv_pmos w=4u l=0.3u ng=2 ; cascode density
XMB10 pstack vpc vdd vdd sg13_lv_pmos w=1u l=0.7u ng=1 ; triode foot, top sources at 0.19 V to 0.25 V

* vbo for the output load
XMB11a vbo vbf vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 4 units, 40 uA
XMB11b vbo vbf vss vss sg13_lv_nmos w=1u l=1u ng=1 ; matched unit
XMB11c vbo vbf vss vss sg13_lv_nmos w=1u l=1u ng=1 ; matched unit
XMB11d vbo vbf vss vss sg13_lv_nmos w=1u l=1u ng=1 ; matched unit
XMB13 vbo vbo vdd vdd sg13_lv_pmos w=48u l=0.5u ng=24 ; XMO2 density, recovers in 1 ns from the out kick
XCB vbo vdd cap_cmim w=10u l=10u ; 150 fF, more slows the recovery

* tail
XMT tail vbt vdd vdd sg13_lv_pmos w=120u l=0.5u ng=60 ; 100 uA at tt, Vsd 0.25 V at ss_cold

* input pair, common-centroid ABBA per row
XMP1a fold_a inn tail tail sg13_lv_pmos w=5u l=0.2u ng=2 ; 2.5 uA/um moderate inversion, Vsg 0.57 V at ss_cold
XMP1b fold_a inn tail tail sg13_lv_pmos w=5u l=0.2u ng=2 ; 4 um2 a side, sigma dVt 1.6 mV
XMP1c fold_a inn tail tail sg13_lv_pmos w=5u l=0.2u ng=2 ; 23 fF on inn
XMP1d fold_a inn tail tail sg13_lv_pmos w=5u l=0.2u ng=2 ; matched copy
XMP2a fold_b inp tail tail sg13_lv_pmos w=5u l=0.2u ng=2 ; matched copy
XMP2b fold_b inp tail tail sg13_lv_pmos w=5u l=0.2u ng=2 ; matched copy
XMP2c fold_b inp tail tail sg13_lv_pmos w=5u l=0.2u ng=2 ; matched copy
XMP2d fold_b inp tail tail sg13_lv_pmos w=5u l=0.2u ng=2 ; matched copy

* folding sinks
XMN1a fold_a vsink vss vss sg13_lv_nmos w=18u l=1.5u ng=6 ; 90 uA a side, 81 um2 for 1.2 mV input-referred sigma
XMN1b fold_a vsink vss vss sg13_lv_nmos w=18u l=1.5u ng=6 ; matched copy
XMN1c fold_a vsink vss vss sg13_lv_nmos w=18u l=1.5u ng=6 ; matched copy
XMN2a fold_b vsink vss vss sg13_lv_nmos w=18u l=1.5u ng=6 ; matched copy
XMN2b fold_b vsink vss vss sg13_lv_nmos w=18u l=1.5u ng=6 ; matched copy
XMN2c fold_b vsink vss vss sg13_lv_nmos w=18u l=1.5u ng=6 ; matched copy

* cascodes
XMC1 mirror vnc fold_a vss sg13_lv_nmos w=30u l=0.5u ng=10 ; wide for 0.15 V Vdsat under first at 0.4 V
XMC2 first vnc fold_b vss sg13_lv_nmos w=30u l=0.5u ng=10 ; same as XMC1
XMC3 mirror vpc top_a vdd sg13_lv_pmos w=16u l=0.3u ng=8 ; gm*ro 40 at 40 uA
XMC4 first vpc top_b vdd sg13_lv_pmos w=16u l=0.3u ng=8 ; same as XMC3

* top mirror
XMM1a top_a mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 ; 20 uA each, sigma 0.6 mV input-referred
XMM1b top_a mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 ; matched copy
XMM2a top_b mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 ; matched copy
XMM2b top_b mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 ; matched copy

* output stage
XMO1 out first vss vss sg13_lv_nmos w=36u l=0.7u ng=18 ; gm 2 mS to 3 mS puts p2 past 2x UGB, Vgs lifts first to 0.4 V
XMO2 out vbo vdd vdd sg13_lv_pmos w=300u l=0.5u ng=150 ; 250 uA at 0.8 uA/um, saturated at Vsd 0.18 V

* compensation
XRZ first zero vss rppd w=1u l=5u ; 1.3 kOhm, zero past UGB adds 10 degrees
XCC zero out cap_cmim w=25.8u l=25.8u ; 1 pF, UGB 60 MHz to 120 MHz in hold, 100 V/us at tt

.ends amp
