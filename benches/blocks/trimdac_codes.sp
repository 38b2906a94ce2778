trimdac offset step over every code
* corners: tt ss_hot ss_cold ff_cold
.include netlist/amp.spice
.include netlist/bias.spice
.include netlist/trimdac.spice

* Supplies and references
Vdd vdd 0 {vdd}
Vcm vcm 0 0.3
Vref vref 0 0.6
Xbias vbp vbn vdd 0 bias

* Drive the code through standard-cell buffers
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0
Xb0 t0 c0 vdd 0 sg13g2_buf_1
Xb1 t1 c1 vdd 0 sg13g2_buf_1
Xb2 t2 c2 vdd 0 sg13g2_buf_1
Xb3 t3 c3 vdd 0 sg13g2_buf_1
Xb4 t4 c4 vdd 0 sg13g2_buf_1
Xb5 t5 c5 vdd 0 sg13g2_buf_1
Xb6 t6 c6 vdd 0 sg13g2_buf_1
Xdac t0 t1 t2 t3 t4 t5 t6 vref fold_a fold_b vbn vdd 0 trimdac

* Close the amplifier loop with a gain of two
* Feed back through two equal rppd halves, so out sits near 0.6 V as in
* calibration while inn stays at vcm. The offset is then out/2 - 0.3 V.
Xamp vcm inn out fold_a fold_b vbn vdd 0 amp
Xload out 0 cap_cmim w=36.5u l=36.5u
XRtop out inn 0 rppd w=0.5u l=96u
XRbottom inn 0 0 rppd w=0.5u l=96u

.control
let level = 0
let code = 0
let previous = 0
let offset_first = 0
let offset_mid = 0
let offset_last = 0
let step_min = 1
let step_max = -1
let ibias = 0

* Read the logic level once
op
let level = v(vdd)
destroy all

* Step through all 128 codes
while code < 128
  let rest = code
  let bit = 0
  foreach source vc0 vc1 vc2 vc3 vc4 vc5 vc6
    let bit = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let drive = bit * level
    alter $source dc=$&drive
  end
  op
  let offset = v(out) / 2 - v(vcm)
  if code > 0
    let step = offset - previous
    if step < step_min
      let step_min = step
    end
    if step > step_max
      let step_max = step
    end
  end
  let previous = offset
  if code = 0
    let offset_first = offset
  end
  if code = 64
    let offset_mid = offset
    let ibias = @n.xbias.xmref.nsg13_lv_pmos[ids]
  end
  if code = 127
    let offset_last = offset
  end
  destroy all
  let code = code + 1
end

* Report the span about mid-scale and the step spread
let lsb = (offset_last - offset_first) / 127
let dnl_low = abs(step_min / lsb - 1)
let dnl_high = abs(step_max / lsb - 1)
let dnl_max = 0.5 * (dnl_low + dnl_high + abs(dnl_low - dnl_high))
let monotonic = step_min gt 0
let down_mv = (offset_mid - offset_first) * 1e3
let up_mv = (offset_last - offset_mid) * 1e3
let step_mean_mv = lsb * 1e3
let step_min_mv = step_min * 1e3
let step_max_mv = step_max * 1e3
let offset_mid_mv = offset_mid * 1e3
let ibias_ua = abs(ibias) * 1e6
echo "down_mv = $&down_mv"
echo "up_mv = $&up_mv"
echo "step_mean_mv = $&step_mean_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "dnl_max_lsb = $&dnl_max"
echo "monotonic = $&monotonic"
echo "offset_code64_mv = $&offset_mid_mv"
echo "ibias_ua = $&ibias_ua"
.endc
.end
