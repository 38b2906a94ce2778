* Sampling capacitor
.subckt sampcap a x

* Sample the input
XCs x a cap_cmim w=25.8u l=25.8u ; 1.0 pF: kT/C 64 uV rms
.ends sampcap
