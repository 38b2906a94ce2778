bootswitch off capacitance and leakage
* corners: tt ss_hot ff_hot
.include netlist/bootswitch.spice

* Hold the switch off
Vdd vdd 0 {vdd}
Ven en 0 0
Venb enb 0 {vdd}
Vin vin 0 dc 0.6 ac 0
Vout vout 0 dc 0.6 ac 0
Xdut vin vout en enb vdd 0 bootswitch

.control
let cin_max = 0
let cout_max = 0
let cfeed_max = 0
let ileak_max = 0
let ileak_0v3 = 0
let ileak_0v9 = 0
let mbe_0v9 = 0
let min_0v9 = 0

* Sweep both sides over the input range
foreach vi 0.3 0.6 0.9
  foreach vo 0.3 0.9
    alter vin dc=$vi
    alter vout dc=$vo

    * Drive the input side at 10 MHz
    alter vin ac=1
    alter vout ac=0
    ac lin 1 10meg 10meg
    let cfeed = abs(imag(i(vout))) / (2 * pi * 10e6)
    let cin = abs(imag(i(vin))) / (2 * pi * 10e6)
    if cfeed > cfeed_max
      let cfeed_max = cfeed
    end
    if cin > cin_max
      let cin_max = cin
    end

    * Drive the output side
    alter vin ac=0
    alter vout ac=1
    ac lin 1 10meg 10meg
    let cout = abs(imag(i(vout))) / (2 * pi * 10e6)
    if cout > cout_max
      let cout_max = cout
    end

    * Read the DC leakage from the input
    op
    let ileak = -i(vin)
    if ileak > ileak_max
      let ileak_max = ileak
    end
    if $vi = 0.3
      if ileak > ileak_0v3
        let ileak_0v3 = ileak
      end
    end
    if $vi = 0.9
      if ileak > ileak_0v9
        let ileak_0v9 = ileak
        let mbe_0v9 = @n.xdut.xmbe1.nsg13_lv_nmos[ids]
        let min_0v9 = @n.xdut.xmin1.nsg13_lv_nmos[ids]
      end
    end
    destroy all
  end
end

let cin_ff = cin_max * 1e15
let cout_ff = cout_max * 1e15
let cfeed_af = cfeed_max * 1e18
let ileak_0v3_na = ileak_0v3 * 1e9
let ileak_0v9_na = ileak_0v9 * 1e9
let ileak_max_na = ileak_max * 1e9
let mbe_0v9_na = mbe_0v9 * 1e9
let min_0v9_na = min_0v9 * 1e9
echo "cin_off_ff = $&cin_ff"
echo "cout_off_ff = $&cout_ff"
echo "cfeed_af = $&cfeed_af"
echo "ileak_0v3_na = $&ileak_0v3_na"
echo "ileak_0v9_na = $&ileak_0v9_na"
echo "ileak_max_na = $&ileak_max_na"
echo "ileak_mbe1_0v9_na = $&mbe_0v9_na"
echo "ileak_min1_0v9_na = $&min_0v9_na"
.endc
.end
