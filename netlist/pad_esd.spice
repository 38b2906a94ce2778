* Input pad protection
.subckt pad_esd pad core vdd vss

* Clamp pad to the rails
* Size both clamps alike, so the falling NMOS and rising PMOS junction capacitances cancel over 0.3 V to 0.9 V.
XMn pad vss vss vss sg13_hv_nmos w=100u l=0.6u ng=20 ; 0.15 nA at ff 85 C, dC/dV balanced by Mp
XMp pad vdd vdd vdd sg13_hv_pmos w=100u l=0.5u ng=20 ; 0.7 nA at ff 85 C, dC/dV balanced by Mn

* Isolate the core node
XRs pad core vss rppd w=4u l=2.8u ; 200 Ohm at tt, wide for ESD current

* Clamp vdd to vss
* Couple the clamp gate with an RC of about 0.2 us, so a 1 us supply ramp lifts it by only 0.13 V.
XMc vdd trig vss vss sg13_hv_nmos w=400u l=0.45u ng=80 ; 3.3 nA from vdd at ff 85 C
XCt vdd trig cap_cmim w=36.5u l=36.5u ; 2 pF: above the clamp gate capacitance
XRt trig vss vss rppd w=0.5u l=96u ; 50 kOhm: holds the trigger low at DC

* Add wire loads
Xw1 pad vss cparasitic c=20f ; pad route to both clamps
Xw2 core vss cparasitic c=3f
.ends pad_esd
