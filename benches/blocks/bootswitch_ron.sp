bootswitch on-resistance versus input
* corners: tt ss_hot ss_cold ff_cold
.include netlist/bootswitch.spice

* Supply and switch drive
Vdd vdd 0 {vdd}
Vctl ctl 0 pulse(0 {vdd} 50n 0.2n 0.2n 48n 100n)
Xdrive en ctl vdd 0 sg13g2_buf_2
Xdrive_b enb ctl vdd 0 sg13g2_inv_2

* Pull 20 uA through the switch
Vin vin 0 0.6
Itest vout 0 20u
Xdut vin vout en enb vdd 0 bootswitch

.option method=gear reltol=1e-4

.control
let ron_min = 1e9
let ron_max = 0
let vgs_min = 1e9
let ron_0v3 = 0
let ron_0v6 = 0
let ron_0v9 = 0

* Sweep the input, reading each point in the third on-phase
foreach vin 0.3 0.4 0.5 0.6 0.7 0.8 0.9
  alter vin dc=$vin
  tran 0.05n 296n
  meas tran va find v(vin) at=295n
  meas tran vb find v(vout) at=295n
  meas tran vg find v(xdut.gate) at=295n
  let ron = (va - vb) / 20u
  let vgs = vg - va
  if ron < ron_min
    let ron_min = ron
  end
  if ron > ron_max
    let ron_max = ron
  end
  if vgs < vgs_min
    let vgs_min = vgs
  end
  if $vin = 0.3
    let ron_0v3 = ron
  end
  if $vin = 0.6
    let ron_0v6 = ron
  end
  if $vin = 0.9
    let ron_0v9 = ron
  end
  destroy all
end

let dron = ron_max - ron_min
echo "ron_0v3_ohm = $&ron_0v3"
echo "ron_0v6_ohm = $&ron_0v6"
echo "ron_0v9_ohm = $&ron_0v9"
echo "ron_max_ohm = $&ron_max"
echo "dron_ohm = $&dron"
echo "vgs_min_v = $&vgs_min"
.endc
.end
