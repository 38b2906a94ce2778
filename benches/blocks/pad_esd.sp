pad_esd capacitance, dC/dV and leakage
* corners: tt ss_hot ss_cold ff_cold ff_hot
.include netlist/pad_esd.spice

* Hold pad and core at the same level
Vdd vdd 0 {vdd}
Vpad pad 0 dc 0.6 ac 1
Vcore core 0 dc 0.6
Xdut pad core vdd 0 pad_esd

.control
let cpad_0v3 = 0
let cpad_0v6 = 0
let cpad_0v9 = 0
let cpad_max = 0
let ipad_0v3 = 0
let ipad_0v9 = 0
let iclamp = 0

* Sweep the pad capacitance at 1 MHz
foreach v 0.3 0.4 0.5 0.6 0.7 0.8 0.9
  alter vpad dc=$v
  alter vcore dc=$v
  ac lin 1 1meg 1meg
  let cpad = abs(imag(i(vpad))) / (2 * pi * 1e6)
  if cpad > cpad_max
    let cpad_max = cpad
  end
  if $v = 0.3
    let cpad_0v3 = cpad
  end
  if $v = 0.6
    let cpad_0v6 = cpad
  end
  if $v = 0.9
    let cpad_0v9 = cpad
  end
  destroy all
end

* Read the leakage at both ends of the range
alter vpad dc=0.3
alter vcore dc=0.3
op
let ipad_0v3 = abs(i(vpad))
let iclamp = @n.xdut.xmc.nsg13_hv_nmos[ids]
alter vpad dc=0.9
alter vcore dc=0.9
op
let ipad_0v9 = abs(i(vpad))

* Measure the series resistor with 0.1 V across it
alter vcore dc=0.8
op
let rseries = 0.1 / i(vcore)

let cpad_0v3_ff = cpad_0v3 * 1e15
let cpad_0v6_ff = cpad_0v6 * 1e15
let cpad_0v9_ff = cpad_0v9 * 1e15
let cpad_max_ff = cpad_max * 1e15
let dcdv_ff_per_v = (cpad_0v9 - cpad_0v3) / 0.6 * 1e15
let ileak_0v3_na = ipad_0v3 * 1e9
let ileak_0v9_na = ipad_0v9 * 1e9
let iclamp_na = iclamp * 1e9
echo "cpad_0v3_ff = $&cpad_0v3_ff"
echo "cpad_0v6_ff = $&cpad_0v6_ff"
echo "cpad_0v9_ff = $&cpad_0v9_ff"
echo "cpad_max_ff = $&cpad_max_ff"
echo "dcdv_ff_per_v = $&dcdv_ff_per_v"
echo "ileak_0v3_na = $&ileak_0v3_na"
echo "ileak_0v9_na = $&ileak_0v9_na"
echo "iclamp_vdd_na = $&iclamp_na"
echo "rseries_ohm = $&rseries"
.endc
.end
