* Constant-gm bias reference
.subckt bias vbp vbn vdd vss

* core
XMREF pg pg vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2 ; input-pair density and length, so pair gm tracks 1/R
XM2a vbn pg rs rs sg13_lv_pmos w=4u l=0.2u ng=2 ; K = 4, well on its own source
XM2b vbn pg rs rs sg13_lv_pmos w=4u l=0.2u ng=2 ; matched copy
XM2c vbn pg rs rs sg13_lv_pmos w=4u l=0.2u ng=2 ; matched copy
XM2d vbn pg rs rs sg13_lv_pmos w=4u l=0.2u ng=2 ; matched copy
XRS vdd rs vss rppd w=1u l=34u ; 8.8 kOhm, 10 uA at tt
XM3 pg vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 ; mirror of the vbn diode
XM4 vbn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 ; vbn reference device, 1u/1u at 10 uA

* vbp output
XM5 vbp vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 10 uA
XM6 vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; vbp reference device, 2u/1u at 10 uA

* Keep the start-up path conducting at DC while vbn is low, so no zero-current solution exists.
XMSU1 su vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 ; weak pull-up, under 0.5 uA
XMSU2 su vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 ; holds su near 10 mV once biased
XMSU3 pg su vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; pulls the core gates down

* wire loads
Xw1 pg vss cparasitic c=5f
Xw2 rs vss cparasitic c=5f
Xw3 vbn vss cparasitic c=20f
Xw4 vbp vss cparasitic c=20f

.ends bias
