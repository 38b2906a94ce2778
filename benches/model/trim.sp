muxsampler model parameters: amplifier offset and trim steps
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and references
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

* Close the amplifier loop with a gain of two, so out sits near 0.6 V
Xamp vcm inn out fold_a fold_b vbn vdd 0 amp
Xload out 0 cap_cmim w=36.5u l=36.5u
XRtop out inn 0 rppd w=0.5u l=96u
XRbottom inn 0 0 rppd w=0.5u l=96u

.control
set num_threads=1
set result = trim.out
echo "* trim" > $result
let offset_zero = 0
let trim_bit = 0
op
let level = v(vdd)
set level = "$&level"
destroy all

* offset at code 0, then each bit alone
op
let offset_zero = v(inn) - v(vcm)
destroy all
set bit = 0
foreach source vc0 vc1 vc2 vc3 vc4 vc5 vc6
  alter $source dc = $level
  op
  let trim_bit = v(inn) - v(vcm) - offset_zero
  echo "trim_bit@$bit = $&trim_bit" >> $result
  destroy all
  alter $source dc = 0
  let next = $bit + 1
  set bit = "$&next"
end

* mid-scale, code 64
alter vc6 dc = $level
op
let v_os = v(inn) - v(vcm)
let out_level = v(out)
echo "v_os = $&v_os" >> $result
echo "v_os_out = $&out_level" >> $result
let ibias = abs(@n.xbias.xmref.nsg13_lv_pmos[ids])
echo "ibias = $&ibias" >> $result
.endc
.end
