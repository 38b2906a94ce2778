amp offset and drift in unity gain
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

* Close the loop at inn, with the 2 pF SAR array on out
Xdut vcm out out fold_a fold_b vbn vdd 0 amp
Xload out 0 cap_cmim w=36.5u l=36.5u

* Solve to well under a microvolt, because the layout's share is a difference of two offsets.
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
* Read the offset at the corner's temperature
op
let offset_mv = (v(out) - v(vcm)) * 1e3
echo "offset_mv = $&offset_mv"

* Sweep the temperature over the range
dc temp -40 85 5
let sweep_mv = (v(out) - v(vcm)) * 1e3
let last = length(sweep_mv) - 1
let offset_cold_mv = sweep_mv[0]
let offset_hot_mv = sweep_mv[last]
let drift_uv_per_c = (offset_hot_mv - offset_cold_mv) * 1e3 / 125
let drift_span_mv = vecmax(sweep_mv) - vecmin(sweep_mv)
echo "offset_cold_mv = $&offset_cold_mv"
echo "offset_hot_mv = $&offset_hot_mv"
echo "drift_uv_per_c = $&drift_uv_per_c"
echo "drift_span_mv = $&drift_span_mv"
.endc
.end
