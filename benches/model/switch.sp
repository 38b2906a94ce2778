muxsampler model parameters: bootstrapped switch on-resistance
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and switch drive, on from 50 ns for 48 ns in every 100 ns
Vdd vdd 0 {vdd}
Vctl ctl 0 PULSE(0 {vdd} 50n 0.2n 0.2n 48n 100n)
Xdrive en ctl vdd 0 sg13g2_buf_2
Xdrive_b enb ctl vdd 0 sg13g2_inv_2

* Step the input while the switch is off, one level an on-phase from the second
Vin vin 0 PWL(0 0.3 220n 0.3 220.2n 0.45 320n 0.45 320.2n 0.6
+ 420n 0.6 420.2n 0.75 520n 0.75 520.2n 0.9)

* Pull 20 uA through the switch
Itest vout 0 20u
Xdut vin vout en enb vdd 0 bootswitch

.option method=gear

.control
set num_threads=1
set result = switch.out
echo "* switch" > $result
tran 0.1n 596n
let drop = v(vin) - v(vout)
let ron = drop / 20u
meas tran r_on_1 find ron at=195n
meas tran r_on_2 find ron at=295n
meas tran r_on_3 find ron at=395n
meas tran r_on_4 find ron at=495n
meas tran r_on_5 find ron at=595n
meas tran level_1 find v(vin) at=195n
meas tran level_2 find v(vin) at=295n
meas tran level_3 find v(vin) at=395n
meas tran level_4 find v(vin) at=495n
meas tran level_5 find v(vin) at=595n
echo "r_on@$&level_1 = $&r_on_1" >> $result
echo "r_on@$&level_2 = $&r_on_2" >> $result
echo "r_on@$&level_3 = $&r_on_3" >> $result
echo "r_on@$&level_4 = $&r_on_4" >> $result
echo "r_on@$&level_5 = $&r_on_5" >> $result
.endc
.end
