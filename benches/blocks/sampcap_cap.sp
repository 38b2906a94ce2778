sampcap capacitance between its plates
* corners: tt ss_hot ss_cold ff_cold
.include netlist/sampcap.spice

* Bias the plates as in track
Va a 0 dc {vdd/2} ac 0
Vx x 0 dc 0.3 ac 1
Xdut a x sampcap

.control
* Read the plate-to-plate current at 1 MHz
ac lin 1 1meg 1meg
let cs_pf = abs(imag(i(va))) / (2 * pi * 1e6) * 1e12
echo "cs_pf = $&cs_pf"
.endc
.end
