* Offset trim current DAC
.subckt trimdac trim0 trim1 trim2 trim3 trim4 trim5 trim6 vref fold_a fold_b vbn vdd vss

* bit complements
X0 trimb0 trim0 vdd vss sg13g2_inv_1 ; minimum inverter, static load
X1 trimb1 trim1 vdd vss sg13g2_inv_1 ; minimum inverter, static load
X2 trimb2 trim2 vdd vss sg13g2_inv_1 ; minimum inverter, static load
X3 trimb3 trim3 vdd vss sg13g2_inv_1 ; minimum inverter, static load
X4 trimb4 trim4 vdd vss sg13g2_inv_1 ; minimum inverter, static load
X5 trimb5 trim5 vdd vss sg13g2_inv_1 ; minimum inverter, static load
X6 trimb6 trim6 vdd vss sg13g2_inv_1 ; minimum inverter, static load

* unit current from vref across rppd
XMT ota_tail vbn vss vss sg13_lv_nmos w=0.5u l=5u ng=1 ; about 1.3 uA from vbn
XMI1 vtd vref ota_tail vss sg13_lv_nmos w=2u l=1u ng=1 ; sources near 0.2 V at ss_cold
XMI2 ota_diode res ota_tail vss sg13_lv_nmos w=2u l=1u ng=1 ; same as XMI1
XML1 vtd ota_diode vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; long load, 0.5 uA a side
XML2 ota_diode ota_diode vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; long load, 0.5 uA a side
XMP res vtd vdd vdd sg13_lv_pmos w=128u l=4u ng=64 ; 64 units, 7.3 uA at tt
XRU res vss vss rppd w=0.5u l=164u ; 85 kOhm, sets one code to 0.3 mV against the bias resistor

* binary sources and steering, high steers to fold_a
XMU0 src0 vtd vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ; unit 2u/4u, 0.11 uA, 8 um2 each for monotonic steps
XMA0 fold_a trimb0 src0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; src sits near 0.6 V, close to the res drain of XMP
XMB0 fold_b trim0 src0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; steering pair
XMU1 src1 vtd vdd vdd sg13_lv_pmos w=4u l=4u ng=2 ; 2 units
XMA1 fold_a trimb1 src1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; steering pair
XMB1 fold_b trim1 src1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; steering pair
XMU2 src2 vtd vdd vdd sg13_lv_pmos w=8u l=4u ng=4 ; 4 units
XMA2 fold_a trimb2 src2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; steering pair
XMB2 fold_b trim2 src2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; steering pair
XMU3 src3 vtd vdd vdd sg13_lv_pmos w=16u l=4u ng=8 ; 8 units
XMA3 fold_a trimb3 src3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; steering pair
XMB3 fold_b trim3 src3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; steering pair
XMU4 src4 vtd vdd vdd sg13_lv_pmos w=32u l=4u ng=16 ; 16 units
XMA4 fold_a trimb4 src4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; steering pair
XMB4 fold_b trim4 src4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; steering pair
XMU5 src5 vtd vdd vdd sg13_lv_pmos w=64u l=4u ng=32 ; 32 units
XMA5 fold_a trimb5 src5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; steering pair
XMB5 fold_b trim5 src5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; steering pair
XMU6 src6 vtd vdd vdd sg13_lv_pmos w=128u l=4u ng=64 ; 64 units
XMA6 fold_a trimb6 src6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; steering pair
XMB6 fold_b trim6 src6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; steering pair

* Add one unit to fold_b, so that code 64 leaves the amplifier offset unchanged.
XMUH srch vtd vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ; one unit
XMBH fold_b vss srch vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same drop as the steering pairs

* wire loads
Xw1 fold_a vss cparasitic c=10f
Xw2 fold_b vss cparasitic c=10f
Xw3 vtd vss cparasitic c=10f
Xw4 res vss cparasitic c=5f

.ends trimdac
