* Sampling capacitor
.subckt sampcap a x

* Sample the input
XCs x a cap_cmim w=25.8u l=25.8u ; 1.0 pF: kT/C 64 uV rms

* Add wire loads
* Tie the bottom plate parasitic to global ground, since the cell has no vss port.
Xw1 a 0 cparasitic c=7f ; bottom plate to substrate
Xw2 a 0 cparasitic c=10f ; plate a route to five switches and S_cal
Xw3 x 0 cparasitic c=3f ; top plate route to S_bp and S_sum
.ends sampcap
