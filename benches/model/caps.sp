muxsampler model parameters: input network and plate capacitances
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../netlist/muxsampler.spice

* supplies and references
Vdd vdd 0 {vdd}
Vref vref 0 0.6
Vcm vcm 0 0.3
Vlow low 0 0
Vhigh high 0 {vdd}

* channel with its 2 pF load, trim at mid-scale and the comparator idle
Xdut pad0 pad1 pad2 pad3 out vref vcm high low low low low
+ low low low low low low high high low low low cmp vdd 0 muxsampler
Xload out 0 cap_cmim w=36.5u l=36.5u

* pads
Vpad0 pad0 0 DC 0.6 AC 1
Vpad1 pad1 0 0.6
Vpad2 pad2 0 0.6
Vpad3 pad3 0 0.6

* Force the phase nodes over the clkgen drivers, so each switch state is set
* without a clock. The sources start in track with channel 0 selected.
Vtrk xdut.trk 0 {vdd}
Vtrk_b xdut.trk_b 0 0
Vbp xdut.bp 0 {vdd}
Vhold xdut.hold 0 0
Vhold_b xdut.hold_b 0 {vdd}
Ven0 xdut.en0 0 {vdd}
Ven0_b xdut.en0_b 0 0
Ven1 xdut.en1 0 0
Ven1_b xdut.en1_b 0 {vdd}
Ven2 xdut.en2 0 0
Ven2_b xdut.en2_b 0 {vdd}
Ven3 xdut.en3 0 0
Ven3_b xdut.en3_b 0 {vdd}
Vcalt xdut.calt 0 0
Vcalt_b xdut.calt_b 0 {vdd}

* Force the switch input, x, inn, f and out at their operating levels
* Forcing inn, f and out keeps the amplifier's loop out of every run. Plate a
* stays free in track, and Rplate is set to 1 Ohm to force it in the plate runs.
Vin0 xdut.in0 0 DC 0.6 AC 1
Vx xdut.x 0 DC 0.3 AC 0
Vinn xdut.inn 0 DC 0.3 AC 0
Vf xdut.xth.f 0 DC 0.6 AC 0
Vout out 0 DC 0.6 AC 0
Vplate plate 0 DC 0.6 AC 0
Rplate xdut.a plate 1e15

* No DC path sets a boosted gate. A 1 MOhm tie to the switch input plus vdd
* stands in for the boost capacitor's charge, and it moves with the input, so
* it carries no signal current.
Vboost0 boost0 xdut.in0 {vdd}
Rboost0 xdut.xsw0.top boost0 1meg
Vboostf boostf out {vdd}
Rboostf xdut.xflip.top boostf 1meg

.option method=gear

.control
set num_threads=1
set result = caps.out
echo "* caps" > $result
let supply = @vdd[dc]
set supply = "$&supply"

* input network in track, at each level
foreach level 0.3 0.45 0.6 0.75 0.9
  alter vpad0 dc = $level
  alter vin0 dc = $level
  ac lin 1 1meg 1meg
  let c_in = -imag(i(vin0)) / (2 * pi * 1e6)
  let c_pad = -imag(i(vpad0)) / (2 * pi * 1e6)
  echo "c_in@$level = $&c_in" >> $result
  echo "c_pad@$level = $&c_pad" >> $result
  destroy all
end
alter vpad0 ac = 0
alter vin0 ac = 0

* pad resistor with 10 mV across it
alter vpad0 dc = 0.6
alter vin0 dc = 0.59
op
let r_pad = 0.01 / i(vin0)
let ibias = abs(@n.xdut.xbias.xmref.nsg13_lv_pmos[ids])
echo "r_pad = $&r_pad" >> $result
echo "ibias = $&ibias" >> $result
alter vin0 dc = 0.6
destroy all

* bottom-plate switch with 5 mV across it
alter vx dc = 0.305
op
let r_bp = -0.005 / i(vx)
echo "r_bp = $&r_bp" >> $result
alter vx dc = 0.3
destroy all

* open every switch on a and x, and force a
alter vbp dc = 0
alter ven0 dc = 0
alter ven0_b dc = $supply
alter rplate = 1

* Cs from x with a still, then a and x moving together
alter vx ac = 1
ac lin 1 1meg 1meg
let c_s = imag(i(vplate)) / (2 * pi * 1e6)
echo "c_s = $&c_s" >> $result
destroy all
alter vplate ac = 1
ac lin 1 1meg 1meg
let c_a = -imag(i(vplate)) / (2 * pi * 1e6)
let c_x = -imag(i(vx)) / (2 * pi * 1e6)
echo "c_a = $&c_a" >> $result
echo "c_x = $&c_x" >> $result
destroy all
alter vplate ac = 0
alter rplate = 1e15

* Hold: x, inn and out move together, so Cs and the couplings to out carry nothing
alter vtrk dc = 0
alter vtrk_b dc = $supply
alter vhold dc = $supply
alter vhold_b dc = 0
alter vx ac = 1
alter vinn ac = 1
alter vout ac = 1
ac lin 1 1meg 1meg
let c_summing = -imag(i(vx) + i(vinn)) / (2 * pi * 1e6)
let c_ls = imag(i(vf)) / (2 * pi * 1e6)
echo "c_summing = $&c_summing" >> $result
echo "c_ls = $&c_ls" >> $result
.endc
.end
