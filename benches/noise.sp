muxsampler held sample noise, estimated from .noise of the track and hold networks
* Hand-written deck of the noise row. signoff supplies the cells, drawn blocks from their extractions.
* tools/noise_rank.py ranks the device contributions that the hold runs write.

* Supplies and references
Vdd vdd 0 {vdd}
Vvcm vcm 0 0.3
Vvref vref 0 0.6

* Track channel 0 from 1 kOhm, with S_bp on and the amplifier parked through S_fb
Vin0 source0 0 dc 0.6 ac 1
Rsource0 source0 pad0 1k
Xpad0 pad0 in0 vdd 0 pad_esd
Xmux0 in0 a vdd 0 vdd 0 bootswitch
Vin1 source1 0 0.6
Rsource1 source1 pad1 1k
Xpad1 pad1 in1 vdd 0 pad_esd
Xmux1 in1 a 0 vdd vdd 0 bootswitch
Vin2 source2 0 0.6
Rsource2 source2 pad2 1k
Xpad2 pad2 in2 vdd 0 pad_esd
Xmux2 in2 a 0 vdd vdd 0 bootswitch
Vin3 source3 0 0.6
Rsource3 source3 pad3 1k
Xpad3 pad3 in3 vdd 0 pad_esd
Xmux3 in3 a 0 vdd vdd 0 bootswitch
Xcs a x sampcap
Xths a x inn out vcm vref vdd 0 vdd vdd 0 0 vdd vdd 0 th_switches
Xflip out a 0 vdd vdd 0 bootswitch
Xamp vcm inn out fold_a fold_b vbn vdd 0 amp
Xtrim 0 0 0 0 0 0 vdd vref fold_a fold_b vbn vdd 0 trimdac
Xbias vbp vbn vdd 0 bias
Xload out 0 cap_cmim w=36.5u l=36.5u

* Hold with S_flip from out to plate a, S_sum from x to inn and Cls on vref
Vhold_in0 hold_source0 0 dc 0.6 ac 1
Rhold_source0 hold_source0 hold_pad0 1k
Xhold_pad0 hold_pad0 hold_in0 vdd 0 pad_esd
Xhold_mux0 hold_in0 hold_a 0 vdd vdd 0 bootswitch
Vhold_in1 hold_source1 0 0.6
Rhold_source1 hold_source1 hold_pad1 1k
Xhold_pad1 hold_pad1 hold_in1 vdd 0 pad_esd
Xhold_mux1 hold_in1 hold_a 0 vdd vdd 0 bootswitch
Vhold_in2 hold_source2 0 0.6
Rhold_source2 hold_source2 hold_pad2 1k
Xhold_pad2 hold_pad2 hold_in2 vdd 0 pad_esd
Xhold_mux2 hold_in2 hold_a 0 vdd vdd 0 bootswitch
Vhold_in3 hold_source3 0 0.6
Rhold_source3 hold_source3 hold_pad3 1k
Xhold_pad3 hold_pad3 hold_in3 vdd 0 pad_esd
Xhold_mux3 hold_in3 hold_a 0 vdd vdd 0 bootswitch
Xhold_cs hold_a hold_x sampcap
Xhold_ths hold_a hold_x hold_inn hold_out vcm vref 0 vdd 0 0 vdd 0 vdd vdd 0 th_switches
Xhold_flip hold_out hold_a vdd 0 vdd 0 bootswitch
Xhold_amp vcm hold_inn hold_out hold_fold_a hold_fold_b hold_vbn vdd 0 amp
Xhold_trim 0 0 0 0 0 0 vdd vref hold_fold_a hold_fold_b hold_vbn vdd 0 trimdac
Xhold_bias hold_vbp hold_vbn vdd 0 bias
Xhold_load hold_out 0 cap_cmim w=36.5u l=36.5u

* Add the wire loads between blocks
Xw_a a 0 cparasitic c=10f
Xw_x x 0 cparasitic c=3f
Xw_in0 in0 0 cparasitic c=3f
Xw_in1 in1 0 cparasitic c=3f
Xw_in2 in2 0 cparasitic c=3f
Xw_in3 in3 0 cparasitic c=3f
Xw_out out 0 cparasitic c=3f
Xw_hold_a hold_a 0 cparasitic c=10f
Xw_hold_x hold_x 0 cparasitic c=3f
Xw_hold_in0 hold_in0 0 cparasitic c=3f
Xw_hold_in1 hold_in1 0 cparasitic c=3f
Xw_hold_in2 hold_in2 0 cparasitic c=3f
Xw_hold_in3 hold_in3 0 cparasitic c=3f
Xw_hold_out hold_out 0 cparasitic c=3f

* Hold the boost charge of the closed switches
* No DC path sets a boost capacitor, which the clock recharges in every cycle.
* A 1 MOhm tie to the switch input plus vdd gives the operating point, and
* is kept out of the noise because it is a bench element.
Vboost0 boost0 in0 {vdd}
Rboost0 xmux0.top boost0 1meg noisy=0
Vhold_boost hold_boost hold_out {vdd}
Rhold_boost xhold_flip.top hold_boost 1meg noisy=0

* Set out at DC through an open-at-AC return, as the stability bench does
* Both loops close only through capacitors, so nothing else fixes their level.
Vshift out shift 0.3
Lshift shift inn 1G
Vhold_shift hold_out hold_shift 0.3
Lhold_shift hold_shift hold_inn 1G

* Load a resistor with a copy of Cs for its kT/C
Vkt kt_source 0 dc 0 ac 1
Rkt kt_source kt 1k
Xkt kt 0 sampcap

* Load the pad resistor with a copy of Cs, to check that rppd makes noise
Vpoly poly_source 0 dc 0 ac 1
XRpoly poly_source poly 0 rppd w=4u l=2.8u
Xpoly poly 0 sampcap

* Keep KLU off, because it breaks .noise
.option sparse

.control
set track_max = 0
set source_max = 0
set hold_max = 0

* Sweep the held level over the input range
foreach level 0.3 0.6 0.9
  alter vin0 dc=$level
  let shift = $level - 0.3
  alter vhold_shift dc=$&shift

  * Integrate the noise across Cs in track
  noise v(a,x) vin0 dec 20 1k 100G 1
  let track_level = onoise_total * 1e6
  let source_level = onoise_total_rsource0 * 1e6
  if track_level > $track_max
    set track_max = $&track_level
    set source_max = $&source_level
  end
  set track_level = $&track_level
  destroy all

  * Integrate the noise at out in hold
  noise v(hold_out) vhold_in0 dec 20 1k 100G 1
  let hold_level = onoise_total * 1e6
  if hold_level > $hold_max
    set hold_max = $&hold_level
  end

  * Keep every device's integrated share for the ranking
  set filetype = ascii
  set rawname = hold_{$level}.raw
  write $rawname all
  echo "level $level V: track $track_level uV, hold $&hold_level uV"
  destroy all
end

* Integrate the noise of a resistor into a copy of Cs
noise v(kt) vkt dec 20 1k 100G
let ktc = onoise_total * 1e6
set ktc = $&ktc
destroy all

* Integrate the same with rppd, which must give the same kT/C
noise v(poly) vpoly dec 20 1k 100G
let poly = onoise_total * 1e6
set poly = $&poly
destroy all

* Add the two phases at the input
* The hold loop moves the charge sampled across Cs to out with a gain of 1, short
* only by its loop-gain error of under 0.1%. The track figure is therefore added
* as it is, and the hold figure at out is taken as input-referred.
let track_noise_uv = $track_max
let source_noise_uv = $source_max
let hold_noise_uv = $hold_max
let total_noise_uv = sqrt(track_noise_uv^2 + hold_noise_uv^2)
let snr_db = 20 * log10(0.3 / sqrt(2) / (total_noise_uv * 1e-6))
let ktc_uv = $ktc
let rppd_ktc_ratio = $poly / $ktc
echo "track_noise_uv = $&track_noise_uv"
echo "source_noise_uv = $&source_noise_uv"
echo "hold_noise_uv = $&hold_noise_uv"
echo "total_noise_uv = $&total_noise_uv"
echo "snr_db = $&snr_db"
echo "ktc_uv = $&ktc_uv"
echo "rppd_ktc_ratio = $&rppd_ktc_ratio"

* Report the bias of the hold amplifier
op
let ibias_ua = abs(@n.xhold_bias.xmref.nsg13_lv_pmos[ids]) * 1e6
echo "ibias_ua = $&ibias_ua"
.endc
.end
