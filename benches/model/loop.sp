muxsampler model parameters: amplifier and hold loop
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and references
Vdd vdd 0 DC {vdd} AC 0
Vref vref 0 0.6
Vcm vcm 0 0.3
Xbias vbp vbn vdd 0 bias

* hold configuration, trim at mid-scale
Xamp vcm inn out fold_a fold_b vbn vdd 0 amp
Xtrim 0 0 0 0 0 0 vdd vref fold_a fold_b vbn vdd 0 trimdac
Xflip out a vdd 0 vdd 0 bootswitch
Xcs a x sampcap
Xth a x inn_loop out vcm vref 0 vdd 0 0 vdd 0 vdd vdd 0 th_switches
Xload out 0 cap_cmim w=36.5u l=36.5u

* The boost capacitor holds the S_flip gate at out + vdd in hold, which no DC
* path sets. A 1 MOhm tie gives its charge and is open at the crossover.
Vboost boost out {vdd}
Rboost xflip.top boost 1meg

* Break the loop at inn, and set out through the level shift at DC
Lbreak inn_loop inn 1G
Vshift out shift 0.3
Lshift shift inn 1G
Cinject inn inject 1
Vinject inject 0 DC 0 AC 1

* Load the return with the amplifier's input capacitance, set from the first AC run
Cret inn_loop 0 1e-18

.option method=gear

.control
set num_threads=1
set result = loop.out
echo "* loop" > $result

* open-loop gain, crossover and margin at each out level
foreach level 0.3 0.45 0.6 0.75 0.9
  let shift = $level - 0.3
  alter vshift dc = $&shift
  alter cret = 1e-18
  ac lin 1 1meg 1meg
  let c_inn = imag(-i(vinject) / v(inn)) / (2 * pi * 1e6)
  alter cret = $&c_inn
  echo "c_inn@$level = $&c_inn" >> $result
  destroy all
  ac dec 40 100 3G
  let gain = -v(inn_loop) / v(inn)
  let phase = 180 + cph(gain) * 180 / pi
  let gain_db = db(gain)
  let amp_gain = mag(v(out) / v(inn))
  meas ac a0 find amp_gain at=100
  meas ac f_unity when gain_db=0
  meas ac phase_margin find phase at=f_unity
  echo "a0@$level = $&a0" >> $result
  echo "f_unity@$level = $&f_unity" >> $result
  echo "phase_margin@$level = $&phase_margin" >> $result
  destroy all
end

* Close the loop at out 0.6 V and move vdd
alter vshift dc = 0.3
alter lbreak = 1e-12
alter cinject = 1e-18
alter cret = 1e-18
alter vinject ac = 0
alter vdd ac = 1
foreach frequency 0.1e6 0.5e6 1.09375e6 2e6 5e6
  ac lin 1 $frequency $frequency
  let psr_gain = mag(v(out))
  let psr_freq = real(frequency)
  echo "psr_freq@$frequency = $&psr_freq" >> $result
  echo "psr_gain@$frequency = $&psr_gain" >> $result
  destroy all
end

* bias current
op
let ibias = abs(@n.xbias.xmref.nsg13_lv_pmos[ids])
echo "ibias = $&ibias" >> $result
.endc
.end
