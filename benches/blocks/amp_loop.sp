amp open-loop gain and phase margin in unity gain
* corners: tt ss_hot ss_cold ff_cold
.include netlist/amp.spice
.include netlist/bias.spice
.include netlist/trimdac.spice

* Feed the supplies, the bias and the trim at mid-scale
Vdd vdd 0 {vdd}
Vref vref 0 0.6
Vcm vcm 0 0.3
Xbias vbp vbn vdd 0 bias
Xtrim 0 0 0 0 0 0 vdd vref fold_a fold_b vbn vdd 0 trimdac

* Load the amplifier with the 2 pF SAR array
Xdut vcm inn out fold_a fold_b vbn vdd 0 amp
Xload out 0 cap_cmim w=36.5u l=36.5u

* Break the unity-gain loop at inn
* Shift the DC return by 0.3 V, so the inputs stay at 0.3 V while out sits at 0.6 V.
Vshift out shift 0.3
Lbreak shift inn 1G
Cinject inn inject 1
Vinject inject 0 DC 0 AC 1

.option method=gear reltol=1e-4

.control
* Read the loop gain, out against inn
ac dec 40 10 3G
let gain = -v(out) / v(inn)
let gain_db = db(gain)
let phase = 180 + cph(gain) * 180 / pi
let ugb = -1
let margin = -1000
meas ac ugb when gain_db=0
meas ac margin find phase at=ugb
meas ac gain_at find gain_db at=100

let ugb_mhz = ugb / 1e6
echo "dc_gain_db = $&gain_at"
echo "ugb_mhz = $&ugb_mhz"
echo "phase_margin_deg = $&margin"

* Report the output level
op
let out_v = v(out)
echo "out_v = $&out_v"
.endc
.end
