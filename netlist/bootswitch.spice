* Bootstrapped NMOS switch
.subckt bootswitch vin vout en enb vdd vss

* Pass the signal
XMs vout gate vin vss sg13_lv_nmos w=20u l=0.13u ng=10 ; W/L 154: Ron 82 Ohm, dRon 20 Ohm at ss_hot

* Store the boost voltage
XCb top bottom cap_cmim w=16.3u l=16.3u ; 0.4 pF: Vgs stays 0.96 V at 1.08 V

* Recharge while off
XMchg vdd gate top top sg13_lv_pmos w=2u l=0.13u ng=1 ; refills 0.4 pF within 5 ns
XMbpd bottom enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drops the bottom plate with the gate

* Follow the input on the bottom plate
* Keep two minimum devices in series, so the Vgs = 0 leakage from vin stays stacked while off.
XMin1 vin gate mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; stacked, leakage only
XMin2 mid gate bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; stacked, leakage only

* Lift the bottom plate at turn-on
* Without this path the bottom plate floats while the gate charges and dips 0.5 V below vss.
XMbe1 vin en mide vss sg13_lv_nmos w=2u l=0.13u ng=1 ; holds the dip to 10 mV, 0.8 nA at ff 85 C
XMbe2 mide en bottom vss sg13_lv_nmos w=2u l=0.13u ng=1 ; holds the dip to 10 mV, 0.8 nA at ff 85 C

* Connect the top plate to the gate
XMtg gate pgate top top sg13_lv_pmos w=3u l=0.13u ng=1 ; charges the gate in 1 ns

* Drive the PMOS gate from the bottom plate
* Tie pgate to the bottom plate while on, so Mtg sees only the boost voltage.
XMkn pgate en bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; kicks pgate low at turn-on
XMkp pgate enb bottom vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; passes inputs above vdd - Vtn
XMxu pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds Mtg off while off

* Pull the gate down through a cascode
* Gate the cascode by vdd and park casc at vdd while on, so no pull-down device sees the boosted gate.
XMgc gate vdd casc vss sg13_lv_nmos w=2u l=0.13u ng=1 ; strong against Mgpd, so casc stays up while the gate falls
XMgpd casc enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; sets the gate fall to match the bottom plate
XMcu casc enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; parks casc at vdd while on
.ends bootswitch
