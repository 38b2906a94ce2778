pad_esd second harmonic at 4.84 MHz behind 1 kOhm
* corners: tt ss_hot ss_cold ff_cold
.include netlist/pad_esd.spice

* Drive 0.6 Vpp about 0.6 V from 1 kOhm into the pad and the 1 pF sampling capacitor
Vdd vdd 0 {vdd}
Vsig src 0 sin(0.6 0.3 4.84meg)
Rsource src pad 1k
Xdut pad core vdd 0 pad_esd
Xload core 0 cap_cmim w=25.8u l=25.8u

* Linear copy of the path for the numerical floor
Rsource_lin src pad_lin 1k
Rseries_lin pad_lin core_lin 200
Xload_lin core_lin 0 cap_cmim w=25.8u l=25.8u

.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
* Keep ten whole periods after 2 us, with 10000 steps a period
* Type the step in full: a value passed through $& keeps only five digits,
* and the window error alone would then read as -107 dB of HD2.
let period = 1 / 4.84e6
tran 2.066115702479339e-11 4.066115702479339e-6 2e-6 2.066115702479339e-11
linearize v(core) v(core_lin)

* Take the harmonics by a rectangular DFT over the ten periods
let t = time[0,99999] - time[0]
let wt = 2 * pi * t / period
let core = v(core)[0,99999]
let lin = v(core_lin)[0,99999]
let h1 = sqrt(mean(core * sin(wt))^2 + mean(core * cos(wt))^2)
let h2 = sqrt(mean(core * sin(2 * wt))^2 + mean(core * cos(2 * wt))^2)
let h3 = sqrt(mean(core * sin(3 * wt))^2 + mean(core * cos(3 * wt))^2)
let l1 = sqrt(mean(lin * sin(wt))^2 + mean(lin * cos(wt))^2)
let l2 = sqrt(mean(lin * sin(2 * wt))^2 + mean(lin * cos(2 * wt))^2)
let hd2_db = 20 * log10(h2 / h1)
let hd3_db = 20 * log10(h3 / h1)
let floor_db = 20 * log10(l2 / l1)
let amplitude_mv = 2 * h1 * 1e3
echo "amplitude_mv = $&amplitude_mv"
echo "hd2_db = $&hd2_db"
echo "hd3_db = $&hd3_db"
echo "hd2_floor_db = $&floor_db"
.endc
.end
