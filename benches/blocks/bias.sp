bias operating point and start-up alone
* corners: tt ss_cold ss_bcs_cold ff_wcs_cold ff_cold
.include netlist/bias.spice

* Supply ramped from zero over 1 ms
Vdd vdd 0 DC {vdd} PWL(0 0 1m {vdd})
Xbias vbp vbn vdd 0 bias

* Load vbp and vbn with what the channel hangs on them
Cvbp vbp 0 0.2p
Cvbn vbn 0 0.5p

.option method=gear reltol=1e-4

.control
save v(vdd) v(vbn) v(vbp) @n.xbias.xmref.nsg13_lv_pmos[ids]
op
let op_ibias_ua = abs(@n.xbias.xmref.nsg13_lv_pmos[ids]) * 1e6
let op_vbn_v = v(vbn)
echo "op_ibias_ua = $&op_ibias_ua"
echo "op_vbn_v = $&op_vbn_v"

* Ramp from rest, no operating point
tran 1u 1.2m uic
let ibias = abs(@n.xbias.xmref.nsg13_lv_pmos[ids])
meas tran final find ibias at=1.2m
let ramp_final_ua = final * 1e6
echo "ramp_final_ua = $&ramp_final_ua"
meas tran t_1ua when ibias=1e-6 rise=1
let ramp_1ua_us = t_1ua * 1e6
echo "ramp_1ua_us = $&ramp_1ua_us"
meas tran v_1ua find v(vdd) at=$&t_1ua
let ramp_1ua_vdd_v = v_1ua
echo "ramp_1ua_vdd_v = $&ramp_1ua_vdd_v"
let half = final / 2
meas tran t_half when ibias=$&half rise=1
let ramp_half_us = t_half * 1e6
echo "ramp_half_us = $&ramp_half_us"
let deviation = abs(ibias - final) / final
meas tran t_settled when deviation=0.05 cross=last
let ramp_settled_us = t_settled * 1e6
echo "ramp_settled_us = $&ramp_settled_us"
.endc
.end
