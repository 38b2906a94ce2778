* Track-and-hold switches
.subckt th_switches a x inn out vcm vref bp sum sum_b fb fb_b cal cal_b vdd vss

* Sample on the bottom plate
* Keep S_bp far below the source resistance: the track current through it moves x,
* and its Vds-dependent resistance turns that into a second harmonic of the input slope.
XMbp x bp vcm vss sg13_lv_nmos w=12u l=0.13u ng=8 ; 250 Ohm at ss_cold: x within 5 mV of vcm, HD2 -82 dBc

* Join x to the amplifier in hold
XMsum x sum inn vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 1.4 kOhm at ss_cold: pole with inn above 1 GHz

* Put vref on plate a while calibrating
* Use L = 0.5 um, where the lower threshold of longer devices minimises Ron at 0.6 V and ss_cold.
XMcaln a cal vref vss sg13_lv_nmos w=8u l=0.5u ng=2 ; 2.0 kOhm together at ss_cold: a settles in 29 ns
XMcalp a cal_b vref vdd sg13_lv_pmos w=12u l=0.5u ng=2 ; 2.0 kOhm together at ss_cold: a settles in 29 ns

* Shift the park level
XCls inn f cap_cmim w=5.16u l=5.16u ; 40 fF: out parks at vref, so x stays within 0 V to 0.6 V

* Park the output near vref in track
XMfbn f fb out vss sg13_lv_nmos w=2u l=0.5u ng=1 ; 8 kOhm at ss_cold: pole with Cls near 1 GHz
XMfbp f fb_b out vdd sg13_lv_pmos w=3u l=0.5u ng=1 ; 8 kOhm at ss_cold: pole with Cls near 1 GHz

* Recharge level shift in hold
XMpren f sum vref vss sg13_lv_nmos w=1u l=0.5u ng=1 ; 16 kOhm at ss_cold: 0.6 ns with Cls
XMprep f sum_b vref vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 ; 16 kOhm at ss_cold: 0.6 ns with Cls

* Add wire loads
Xw1 x vss cparasitic c=2f
Xw2 inn vss cparasitic c=3f ; route to the amplifier input
Xw3 f vss cparasitic c=2f
Xw4 a vss cparasitic c=3f
.ends th_switches
