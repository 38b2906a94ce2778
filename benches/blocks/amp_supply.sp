amp supply current in unity gain
* corners: tt ff_cold ff_hot
.include netlist/amp.spice
.include netlist/bias.spice
.include netlist/trimdac.spice

* Feed the amplifier from its own supply and return, apart from the bias and the trim
* The trim DAC's current into the folding nodes returns on vssa, so iss is the larger.
Vdd vdd 0 {vdd}
Vamp vdda 0 {vdd}
Vret vssa 0 0
Vref vref 0 0.6
Vcm vcm 0 0.3
Xbias vbp vbn vdd 0 bias
Xtrim 0 0 0 0 0 0 vdd vref fold_a fold_b vbn vdd 0 trimdac

* Close the loop at inn, with the 2 pF SAR array on out
Xdut vcm out out fold_a fold_b vbn vdda vssa amp
Xload out 0 cap_cmim w=36.5u l=36.5u

.control
* Read the current at the corner's temperature
op
let idd_ma = -i(Vamp) * 1e3
let iss_ma = i(Vret) * 1e3
echo "idd_ma = $&idd_ma"
echo "iss_ma = $&iss_ma"

* Take the largest over the temperature range
dc temp -40 85 5
let idd_sweep_ma = -i(Vamp) * 1e3
let iss_sweep_ma = i(Vret) * 1e3
let idd_max_ma = vecmax(idd_sweep_ma)
let iss_max_ma = vecmax(iss_sweep_ma)
echo "idd_max_ma = $&idd_max_ma"
echo "iss_max_ma = $&iss_max_ma"
.endc
.end
